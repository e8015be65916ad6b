// ----------------------------------------------------------------------------
// mod.rs : primitive cells and the writing of their views
// ----------------------------------------------------------------------------

pub mod finger;
pub mod mim;
pub mod mirror;
pub mod pair;
pub mod photodiode;
pub mod resistor;
pub mod ring;
mod row;

use std::fs;
use std::path::Path;

use crate::circuit::Circuit;
use crate::kit::Kit;
use crate::layout::Layout;
use crate::{create_folder, lef, Error};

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

/// Write a cell's SPICE, GDS and LEF under `out` (spice/, gds/, lef/). The
/// three are made in memory first and written all or none: when a write
/// fails, every view of the cell under `out` is removed.
pub fn write_views(cell: &dyn Primitive, kit: &Kit, out: &Path) -> Result<(), Error> {
    let name = cell.cell_name();
    let circuit = cell.circuit();
    let layout = cell.layout();
    let spice = circuit.to_spice(cell.kind(), &cell.description()).into_bytes();
    let gds = layout.gds_bytes(kit)?;
    let lef = lef::to_text(&lef::abstract_of(&layout, &circuit.ports)?)?.into_bytes();

    let views = [("spice", spice), ("gds", gds), ("lef", lef)];
    let paths = views.each_ref().map(|(folder, _)| out.join(folder).join(format!("{name}.{folder}")));
    let written = views.iter().zip(&paths).try_for_each(|((_, bytes), path)| {
        let folder = path.parent().unwrap_or(out);
        create_folder(folder)?;
        fs::write(path, bytes).map_err(|err| Error::Io(format!("{}: {err}", path.display())))
    });
    if written.is_err() {
        for path in paths.iter().filter(|path| path.is_file()) {
            let _ = fs::remove_file(path);
        }
    }
    written
}
