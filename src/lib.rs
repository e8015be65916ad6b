// ----------------------------------------------------------------------------
// lib.rs : ferry-readout, typed SKY130 primitives
// ----------------------------------------------------------------------------

pub mod circuit;
pub mod finger;
pub mod geometry;
pub mod kit;
pub mod layout;
pub mod lef;
pub mod matrix;
pub mod ring;
pub mod rules;

use std::fmt;
use std::fs;
use std::path::Path;

use circuit::Circuit;
use kit::Kit;
use layout::Layout;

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

// ----------------------------------------------------------------------------
// Primitives
// ----------------------------------------------------------------------------

/// A typed cell: one circuit description, read by both the SPICE writer and
/// the layout drawer.
pub trait Primitive {
    /// Encodes every parameter.
    fn cell_name(&self) -> String;
    /// Kind of primitive, such as finger device.
    fn kind(&self) -> &'static str;
    /// Model and sizes in a line.
    fn description(&self) -> String;
    fn circuit(&self) -> Circuit;
    fn layout(&self) -> Layout;
}

/// Write a cell's SPICE, GDS and LEF under `out` (spice/, gds/, lef/).
pub fn write_views(cell: &dyn Primitive, kit: &Kit, out: &Path) -> Result<(), Error> {
    let name = cell.cell_name();
    for folder in ["spice", "gds", "lef"] {
        fs::create_dir_all(out.join(folder))
            .map_err(|err| Error::Io(format!("{}: {err}", out.join(folder).display())))?;
    }

    let spice = out.join("spice").join(format!("{name}.spice"));
    fs::write(&spice, cell.circuit().to_spice(cell.kind(), &cell.description()))
        .map_err(|err| Error::Io(format!("{}: {err}", spice.display())))?;

    let layout = cell.layout();
    layout.write_gds(kit, &out.join("gds").join(format!("{name}.gds")))?;

    let lef = out.join("lef").join(format!("{name}.lef"));
    let text = lef::to_text(&lef::abstract_of(&layout, &cell.circuit().ports)?)?;
    fs::write(&lef, text).map_err(|err| Error::Io(format!("{}: {err}", lef.display())))
}
