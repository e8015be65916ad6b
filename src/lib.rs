// ----------------------------------------------------------------------------
// lib.rs : ferry-readout, typed SKY130 primitives
// ----------------------------------------------------------------------------

//! Typed SKY130 layout primitives. Each is a struct of checked sizes that
//! writes its SPICE, GDS and LEF views from one circuit description.
//!
//! A two-finger low-Vt device from the kit under $PDK_ROOT, written to a
//! temporary folder:
//!
//! ```
//! use ferry_readout::kit::Kit;
//! use ferry_readout::models::Flavour;
//! use ferry_readout::primitives::finger::FingerDevice;
//! use ferry_readout::{write_views, Primitive};
//!
//! let kit = Kit::from_env()?;
//! let cell = FingerDevice::new(&kit, Flavour::LowVt, 1000, 500, 2)?;
//! let out = std::env::temp_dir().join(format!("ferry_example_{}", std::process::id()));
//! write_views(&cell, &kit, &out)?;
//!
//! for view in ["spice", "gds", "lef"] {
//!     let path = out.join(view).join(format!("{}.{view}", cell.cell_name()));
//!     assert!(path.is_file(), "{}", path.display());
//! }
//! # std::fs::remove_dir_all(&out).ok();
//! # Ok::<(), ferry_readout::Error>(())
//! ```

// Imports run one way, from each group to the ones above it.

// foundation
pub mod files;
pub mod geometry;
pub mod kit;
pub mod ngspice;
pub mod rules;

// views
pub mod models;
pub mod circuit;
pub mod layout;
pub mod lef;

// cells
pub mod primitives;
pub mod matrix;

// checks
pub mod centroid;

// studies
pub mod gmid;
pub mod sizing;
pub mod noise_model;

// readout, from the sizing
pub mod readout;

pub use primitives::{write_views, Primitive};

use std::fmt;
use std::fs;
use std::path::Path;

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub enum Error {
    OffGrid { parameter: String, value: i64 },
    BelowMinimum { parameter: String, value: i64, minimum: i64, what: String },
    AboveMaximum { parameter: String, value: i64, maximum: i64, what: String },
    OutsideBins { model: String, width: i64, length: i64, limits: String },
    Fingers { value: i64, maximum: u32 },
    Pattern(String),
    UnknownCell(String),
    NotCanonical { given: String, canonical: String },
    NumberTooLarge { cell: String, number: String },
    Kit(String),
    Io(String),
    Table(String),
    Simulation(String),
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
            Error::AboveMaximum { parameter, value, maximum, what } => write!(
                f,
                "{parameter} of {value} nm is above the maximum of {maximum} nm for {what}"
            ),
            Error::OutsideBins { model, width, length, limits } => write!(
                f,
                "finger width {width} nm and length {length} nm lie outside the bins of {model} ({limits})"
            ),
            Error::Fingers { value, maximum } => {
                write!(f, "fingers of {value} is outside 1 to {maximum}")
            }
            Error::Pattern(text)
            | Error::Kit(text)
            | Error::Io(text)
            | Error::Table(text)
            | Error::Simulation(text) => write!(f, "{text}"),
            Error::UnknownCell(name) => write!(
                f,
                "unknown cell {name}: a name reads like nfet_lvt_w1000_l500_nf2 or mim_u2000_r2_c2_d1, and ferry list gives every kind"
            ),
            Error::NotCanonical { given, canonical } => write!(
                f,
                "cell name {given} is not in canonical form, which is {canonical}"
            ),
            Error::NumberTooLarge { cell, number } => write!(
                f,
                "cell name {cell}: {number} does not fit a 64-bit integer"
            ),
        }
    }
}

impl std::error::Error for Error {}

// ----------------------------------------------------------------------------
// Output folders
// ----------------------------------------------------------------------------

/// Create a folder and its parents. A file in the way is named as a file,
/// because the system's own words for it (File exists, Not a directory)
/// do not say which part of the path is wrong.
pub fn create_folder(folder: &Path) -> Result<(), Error> {
    fs::create_dir_all(folder).map_err(|err| {
        let file = folder.ancestors().find(|path| {
            !path.as_os_str().is_empty() && fs::metadata(path).is_ok_and(|metadata| !metadata.is_dir())
        });
        match file {
            Some(file) if file == folder => Error::Io(format!("{} is a file, not a folder", file.display())),
            Some(file) => Error::Io(format!("{}: {} is a file, not a folder", folder.display(), file.display())),
            None => Error::Io(format!("{}: {err}", folder.display())),
        }
    })
}
