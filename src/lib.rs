// ----------------------------------------------------------------------------
// lib.rs : ferry-readout, typed SKY130 primitives
// ----------------------------------------------------------------------------

// Imports run one way, from each group to the ones above it.

// foundation
pub mod geometry;
pub mod kit;
pub mod rules;

// views
pub mod models;
pub mod circuit;
pub mod layout;
pub mod lef;

// cells
pub mod primitives;
pub mod matrix;

pub use primitives::{write_views, Primitive};

use std::fmt;

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub enum Error {
    OffGrid { parameter: String, value: i64 },
    BelowMinimum { parameter: String, value: i64, minimum: i64, what: String },
    OutsideBins { model: String, width: i64, length: i64, limits: String },
    Fingers { value: u32, maximum: u32 },
    Unsupported(String),
    UnknownCell(String),
    Kit(String),
    Io(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::OffGrid { parameter, value } => write!(
                f,
                "{parameter} of {value} nm is off the {} nm manufacturing grid",
                geometry::GRID
            ),
            Error::BelowMinimum { parameter, value, minimum, what } => write!(
                f,
                "{parameter} of {value} nm is below the minimum of {minimum} nm for {what}"
            ),
            Error::OutsideBins { model, width, length, limits } => write!(
                f,
                "finger width {width} nm and length {length} nm lie outside the bins of {model} ({limits})"
            ),
            Error::Fingers { value, maximum } => {
                write!(f, "fingers of {value} is outside 1 to {maximum}")
            }
            Error::Unsupported(text) | Error::Kit(text) | Error::Io(text) => write!(f, "{text}"),
            Error::UnknownCell(name) => write!(
                f,
                "unknown cell {name}: a name reads like nfet_lvt_w1000_l500_nf2 or ptap_ring_w1000_h1000_r290"
            ),
        }
    }
}

impl std::error::Error for Error {}
