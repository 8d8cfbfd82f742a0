pub mod cmp_offset;
pub mod cmp_tran;
pub mod ota_ac;
pub mod ramp;
pub mod seir;
pub mod ota;
pub mod ota_range;
pub mod ota_slew;
