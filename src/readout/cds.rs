// ----------------------------------------------------------------------------
// cds.rs : reset and signal sampling capacitors with their switches
// ----------------------------------------------------------------------------

use super::{Schematic, MIM_DENSITY};
use crate::circuit::Circuit;
use crate::geometry::GRID;
use crate::kit::Kit;
use crate::models::Flavour;
use crate::primitives::finger::FingerDevice;
use crate::primitives::mim::{MimArray, MAX_UNIT, MIN_UNIT};
use crate::primitives::Primitive;
use crate::sizing::ColumnSizing;
use crate::Error;

/// Ports of the CDS column. SHRB and SHSB are the complements of SHR and
/// SHS, which drive the half-size dummies.
pub const PORTS: [&str; 8] = ["COL", "SHR", "SHRB", "SHS", "SHSB", "VR", "VS", "VSS"];

/// Sampling switch, nfet_01v8: finger width, length and fingers in nm.
pub const SWITCH: (i64, i64, u32) = (1000, 150, 1);

/// Active units per side of each sampling capacitor, inside a dummy ring.
pub const UNITS_SIDE: u32 = 2;

/// The CDS column: CR on VR and CS on VS, each a MIM unit array with a dummy
/// ring behind an nfet switch from COL, and a dummy of half the switch's
/// width on the capacitor's side, driven by the complement.
pub fn schematic(kit: &Kit, sizing: &ColumnSizing) -> Result<Schematic, Error> {
    let (width, length, fingers) = SWITCH;
    let switch = FingerDevice::new(kit, Flavour::Regular, width, length, fingers)?;
    let dummy = FingerDevice::new(kit, Flavour::Regular, width / 2, length, fingers)?;
    let capacitor = sampling_capacitor(sizing.cs)?;

    let mut circuit = Circuit::new("cds", &PORTS);
    for (level, gate, complement, plate) in [("R", "SHR", "SHRB", "VR"), ("S", "SHS", "SHSB", "VS")] {
        circuit.place(&format!("SW{level}"), &switch.circuit(), &[("D", "COL"), ("G", gate), ("S", plate), ("B", "VSS")])?;
        circuit.place(&format!("DM{level}"), &dummy.circuit(), &[("D", plate), ("G", complement), ("S", plate), ("B", "VSS")])?;
        circuit.place(&format!("C{level}"), &capacitor.circuit(), &[("TOP", plate), ("BOT", "VSS")])?;
    }

    let unit_um = capacitor.unit_um();
    let description = format!(
        "CDS column: CR and CS each {UNITS_SIDE} x {UNITS_SIDE} MIM units of {unit_um} um with a dummy ring ({:.3} pF), switches {} / {} um with half-size dummies",
        sampling_capacitance(unit_um) * 1e12,
        width as f64 / 1000.0,
        length as f64 / 1000.0
    );
    Ok(Schematic { circuit, kind: "readout CDS column", description })
}

/// Capacitance of the active units of one sampling capacitor.
pub fn sampling_capacitance(unit_um: f64) -> f64 {
    f64::from(UNITS_SIDE * UNITS_SIDE) * MIM_DENSITY * unit_um * unit_um
}

/// The unit array whose active units come nearest to `cs`, with its unit on
/// the grid.
pub fn sampling_capacitor(cs: f64) -> Result<MimArray, Error> {
    if !cs.is_finite() || cs <= 0.0 {
        return Err(Error::Pattern(format!("sampling capacitance of {cs:e} F is not a capacitance")));
    }
    let unit_um = (cs / (f64::from(UNITS_SIDE * UNITS_SIDE) * MIM_DENSITY)).sqrt();
    let unit = ((unit_um * 1000.0 / GRID as f64).round() as i64) * GRID;
    if !(MIN_UNIT..=MAX_UNIT).contains(&unit) {
        return Err(Error::Pattern(format!(
            "sampling capacitance of {:.3} pF needs a unit of {unit} nm, outside {MIN_UNIT} to {MAX_UNIT} nm",
            cs * 1e12
        )));
    }
    MimArray::new(unit, UNITS_SIDE, UNITS_SIDE, true)
}
