// ----------------------------------------------------------------------------
// column.rs : four pixels on one column line, load and CDS
// ----------------------------------------------------------------------------

use super::{Schematic, ROWS};
use crate::circuit::{Circuit, Device, Element, Instance};

/// Ports of the column: supplies, bias, the column line, the CDS outputs and
/// clocks, then TX, RST and RS of each row.
pub fn ports() -> Vec<String> {
    let mut ports: Vec<String> = ["VDD", "VRST", "VSS", "IBIAS", "COL", "VR", "VS", "SHR", "SHRB", "SHS", "SHSB"]
        .map(String::from)
        .to_vec();
    for row in 0..ROWS {
        ports.extend(["TX", "RST", "RS"].map(|line| format!("{line}{row}")));
    }
    ports
}

/// The column `name`: ROWS pixels XP0 to XP3 on COL, the load `load` and
/// the CDS column. Each pixel's FD is XPn's inner net fd.
pub fn schematic(name: &str, load: &str, with_m7: bool) -> Schematic {
    let ports = ports();
    let port_names: Vec<&str> = ports.iter().map(String::as_str).collect();
    let mut circuit = Circuit::new(name, &port_names);
    let instance = |name: String, cell: &str, nets: &[&str]| Device {
        name,
        element: Element::Instance(Instance { cell: cell.to_string() }),
        nets: nets.iter().map(|n| n.to_string()).collect(),
    };
    for row in 0..ROWS {
        let (tx, rst, rs) = (format!("TX{row}"), format!("RST{row}"), format!("RS{row}"));
        circuit.devices.push(instance(
            format!("P{row}"),
            "pixel",
            &["VDD", "VRST", &tx, &rst, &rs, "COL", "VSS"],
        ));
    }
    circuit.devices.push(instance("L".to_string(), load, &["COL", "IBIAS", "VSS"]));
    circuit.devices.push(instance(
        "C".to_string(),
        "cds",
        &["COL", "SHR", "SHRB", "SHS", "SHSB", "VR", "VS", "VSS"],
    ));
    let description = format!(
        "readout column: {ROWS} pixels on one column line, {load} ({}) and the CDS column",
        if with_m7 { "M6 and M7" } else { "M6 alone" }
    );
    Schematic { circuit, kind: "readout column", description }
}
