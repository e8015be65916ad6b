// ----------------------------------------------------------------------------
// mod.rs : primitive cells and the writing of their views
// ----------------------------------------------------------------------------

pub mod finger;
pub mod ring;

use std::fs;
use std::path::Path;

use crate::circuit::Circuit;
use crate::kit::Kit;
use crate::layout::Layout;
use crate::{lef, Error};

// ----------------------------------------------------------------------------
// Primitive cells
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
