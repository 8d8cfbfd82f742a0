//! SG13G2 layers and rules.
