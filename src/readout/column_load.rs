// ----------------------------------------------------------------------------
// column_load.rs : M6/M7 column load with its filtered bias mirror
// ----------------------------------------------------------------------------

use super::{finger, nm, Schematic};
use crate::circuit::Circuit;
use crate::geometry::GRID;
use crate::kit::Kit;
use crate::models::Flavour;
use crate::primitives::mim::{self, MimArray};
use crate::primitives::resistor::{self, PolyResistor, ResistorBin};
use crate::primitives::Primitive;
use crate::sizing::{ColumnSizing, Device};
use crate::Error;

/// Ports of the column load.
pub const PORTS: [&str; 3] = ["COL", "IBIAS", "VSS"];

/// Dummies of the bias mirror, one finger each, at both ends of its row.
pub const MIRROR_DUMMIES: usize = 2;

/// The filter's resistor bin.
pub const FILTER_BIN: ResistorBin = ResistorBin::W035;

/// The column load: the diode-connected reference of the bias mirror, M6 on
/// the filtered gate (res_high_po from IBIAS and a MIM to VSS), the mirror's
/// dummies tied off, and M7 diode-connected on the column when the sizing
/// has one. Inner net gate6.
pub fn schematic(kit: &Kit, sizing: &ColumnSizing, name: &str) -> Result<Schematic, Error> {
    let reference = finger(kit, Flavour::Regular, sizing.reference, "reference")?;
    let m6 = finger(kit, Flavour::Regular, sizing.m6, "M6")?;
    let unit = Device { fingers: 1, ..sizing.reference };
    let dummy = finger(kit, Flavour::Regular, unit, "mirror dummy")?;
    let resistor = filter_resistor(sizing.filter_l_um)?;
    let capacitor = filter_capacitor(sizing.filter_c_um)?;

    let mut circuit = Circuit::new(name, &PORTS);
    circuit.place("REF", &reference.circuit(), &[("D", "IBIAS"), ("G", "IBIAS"), ("S", "VSS"), ("B", "VSS")])?;
    circuit.place("M6", &m6.circuit(), &[("D", "COL"), ("G", "gate6"), ("S", "VSS"), ("B", "VSS")])?;
    for index in 0..MIRROR_DUMMIES {
        circuit.place(&format!("DUM{index}"), &dummy.circuit(), &[("D", "VSS"), ("G", "VSS"), ("S", "VSS"), ("B", "VSS")])?;
    }
    circuit.place("RF", &resistor.circuit(), &[("P", "IBIAS"), ("N", "gate6"), ("B", "VSS")])?;
    circuit.place("CF", &capacitor.circuit(), &[("TOP", "gate6"), ("BOT", "VSS")])?;
    let m7_text = match sizing.m7 {
        Some(m7_size) => {
            let m7 = finger(kit, sizing.m7_flavour, m7_size, "M7")?;
            circuit.place("M7", &m7.circuit(), &[("D", "COL"), ("G", "COL"), ("S", "VSS"), ("B", "VSS")])?;
            format!("M7 {} {} x {} / {} um", sizing.m7_flavour.model(), m7_size.fingers, m7_size.finger_um, m7_size.l)
        }
        None => "no M7".to_string(),
    };

    let description = format!(
        "column load: mirror 1:{} at {} / {} um fingers, filter {} um of res_high_po and {} x {} um of MIM, {m7_text}",
        f64::from(sizing.m6.fingers) * sizing.m6.finger_um / (f64::from(sizing.reference.fingers) * sizing.reference.finger_um),
        sizing.m6.finger_um,
        sizing.m6.l,
        sizing.filter_l_um,
        sizing.filter_c_um,
        sizing.filter_c_um
    );
    Ok(Schematic { circuit, kind: "readout column load", description })
}

/// The filter's res_high_po of `length_um` in all, in the fewest segments
/// that the resistor primitive allows, each on the grid.
pub fn filter_resistor(length_um: f64) -> Result<PolyResistor, Error> {
    let total = nm(length_um);
    if total <= 0 {
        return Err(Error::Pattern(format!("filter resistor of {length_um} um has no length")));
    }
    let segments = (total + resistor::MAX_LENGTH - 1) / resistor::MAX_LENGTH;
    let segment = total / segments;
    if segment * segments != total || segment % GRID != 0 {
        return Err(Error::Pattern(format!(
            "filter resistor of {length_um} um does not split into {segments} equal segments on the {GRID} nm grid"
        )));
    }
    let segments = u32::try_from(segments).map_err(|_| Error::Pattern(format!("filter resistor of {length_um} um is too long")))?;
    PolyResistor::new(FILTER_BIN.width(), segment, segments)
}

/// The filter's MIM of `side_um` square, as the fewest square units per side
/// that the unit-cap array allows.
pub fn filter_capacitor(side_um: f64) -> Result<MimArray, Error> {
    let side = nm(side_um);
    let per_side = ((side + mim::MAX_UNIT - 1) / mim::MAX_UNIT).max(1);
    let unit = side / per_side;
    if unit * per_side != side || unit % GRID != 0 {
        return Err(Error::Pattern(format!(
            "filter capacitor of {side_um} um does not split into {per_side} units per side on the {GRID} nm grid"
        )));
    }
    let per_side = u32::try_from(per_side).map_err(|_| Error::Pattern(format!("filter capacitor of {side_um} um is too large")))?;
    MimArray::new(unit, per_side, per_side, false)
}
