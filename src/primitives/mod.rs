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

use std::path::{Path, PathBuf};

use crate::circuit::Circuit;
use crate::kit::Kit;
use crate::layout::Layout;
use crate::{create_folder, files, lef, Error};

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
/// three are made in memory first and written all or none, each under a
/// scratch name that is renamed once all three are written. When a step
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
    let folders = paths.iter().try_for_each(|path| {
        let folder = path.parent().unwrap_or(out);
        create_folder(folder)
    });
    if let Err(err) = folders {
        files::remove_files(paths.iter().map(PathBuf::as_path));
        return Err(err);
    }
    let set: Vec<(PathBuf, Vec<u8>)> = paths.into_iter().zip(views).map(|(path, (_, bytes))| (path, bytes)).collect();
    files::write_set(&set)
}
