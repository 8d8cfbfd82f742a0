//! Deck writers for the benches. A deck is plain ngspice with a .control block that prints `name = value`;
//! signoff (or azuslope's own runner) supplies the models, `.param vdd`, the corner's parameters and the cells.

pub mod ota_ac;
pub mod ramp;
pub mod seir;
pub mod ota;
pub mod ota_range;
pub mod ota_slew;
