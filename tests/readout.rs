// ----------------------------------------------------------------------------
// readout.rs : readout schematics written from the column sizing
// ----------------------------------------------------------------------------

mod common;

use common::{ferry, kit, scratch};
use ferry_readout::circuit::{Circuit, Device, Element, Instance};
use ferry_readout::readout::{self, cds, column_load, pixel};
use ferry_readout::sizing::{self, ColumnSizing};
use ferry_readout::Error;

fn message<T>(result: Result<T, Error>) -> String {
    match result {
        Ok(_) => panic!("the call must fail"),
        Err(err) => err.to_string(),
    }
}

fn cell_text(sizing: &ColumnSizing, name: &str) -> String {
    let cells = readout::schematics(&kit(), sizing).expect("schematics");
    let cell = cells.iter().find(|c| c.name() == name).expect("cell");
    cell.to_spice()
}

/// The instance line of `device` in a subcircuit's text.
fn line_of<'a>(text: &'a str, device: &str) -> &'a str {
    let start = format!("X{device} ");
    text.lines().find(|l| l.starts_with(&start)).unwrap_or_else(|| panic!("no {device} in\n{text}"))
}

fn parameter(line: &str, name: &str) -> f64 {
    let key = format!("{name}=");
    let word = line.split_whitespace().find(|w| w.starts_with(&key)).unwrap_or_else(|| panic!("no {name} in {line}"));
    word[key.len()..].parse().expect("number")
}

// ----------------------------------------------------------------------------
// Cells
// ----------------------------------------------------------------------------

#[test]
fn every_cell_is_written_with_its_banner() {
    let out = scratch("readout_cells");
    let names = readout::write_schematics(&kit(), &sizing::chosen(), &out).expect("written");
    assert_eq!(names, readout::CELLS.to_vec());
    for name in readout::CELLS {
        let text = std::fs::read_to_string(out.join("spice").join(format!("{name}.spice"))).expect("file");
        assert!(text.contains(&format!("* {name}.spice : readout")), "{text}");
        assert!(text.contains(&format!(".subckt {name} ")), "{text}");
        assert_eq!(text.matches(".ends").count(), 1, "{text}");
    }
    let levels = std::fs::read_to_string(out.join("spice").join(readout::BENCH_PARAMS)).expect("levels");
    for name in ["ibias", "vrst", "vtxh", "t_reset", "t_shr", "t_shs", "fd_margin", "col_floor"] {
        assert!(levels.contains(&format!(".param {name:<10} = ")), "{name} in\n{levels}");
    }
}

#[test]
fn no_cell_holds_an_ideal_element_or_a_multiplier() {
    for cell in readout::schematics(&kit(), &sizing::chosen()).expect("schematics") {
        let text = cell.to_spice();
        for line in text.lines().filter(|l| !l.starts_with('*') && !l.starts_with('.') && !l.is_empty()) {
            assert!(line.starts_with('X'), "{}: {line}", cell.name());
            assert!(!line.contains(" m="), "{}: {line}", cell.name());
        }
    }
}

#[test]
fn pixel_follows_the_sizing() {
    let chosen = sizing::chosen();
    let text = cell_text(&chosen, "pixel");
    assert!(text.contains(".subckt pixel VDD VRST TX RST RS COL VSS\n"), "{text}");
    let sf = line_of(&text, "SF");
    assert!(sf.starts_with("XSF VDD fd source VSS sky130_fd_pr__nfet_01v8_lvt "), "{sf}");
    assert_eq!(parameter(sf, "w"), chosen.sf.width());
    assert_eq!(parameter(sf, "l"), chosen.sf.l);
    assert!(line_of(&text, "RST").contains("sky130_fd_pr__nfet_03v3_nvt"));
    assert!(line_of(&text, "RS").starts_with("XRS source RS COL VSS sky130_fd_pr__nfet_01v8_lvt"));
    assert!(line_of(&text, "PD").starts_with("XPD VSS pd sky130_fd_pr__diode_pw2nd_05v5"));

    // the SF at half its finger width: the pixel changes with the sizing
    let half = ColumnSizing { sf: sizing::Device { finger_um: 0.5, ..chosen.sf }, ..chosen.clone() };
    let text = cell_text(&half, "pixel");
    assert_eq!(parameter(line_of(&text, "SF"), "w"), chosen.sf.width() / 2.0);
}

#[test]
fn added_fd_capacitance_sits_on_the_tx_drain() {
    let chosen = sizing::chosen();
    let with = cell_text(&chosen, "pixel");
    let without = cell_text(&ColumnSizing { cfd_add: 0.0, ..chosen.clone() }, "pixel");
    let side = pixel::fd_diffusion_side(chosen.cfd_add).expect("side").expect("some") as f64 / 1000.0;
    let tx_with = line_of(&with, "TX");
    let tx_without = line_of(&without, "TX");
    assert!((parameter(tx_with, "ad") - parameter(tx_without, "ad") - side * side).abs() < 1e-3, "{tx_with}");
    assert!((parameter(tx_with, "pd") - parameter(tx_without, "pd") - 3.0 * side).abs() < 1e-3, "{tx_with}");
    assert_eq!(parameter(tx_with, "as"), parameter(tx_without, "as"));
}

/// The diffusion's junction at 1.70 V by hand: cj 1.35 fF/um^2 over
/// (1 + 1.70/0.729)^0.44, and cjsw 0.036 fF/um over (1 + 1.70/0.2)^0.0009.
#[test]
fn fd_diffusion_against_a_hand_calculation() {
    let area_density = 1.35e-15 / (1.0_f64 + 1.70 / 0.729).powf(0.44);
    let edge_density = 3.6001e-17 / (1.0_f64 + 1.70 / 0.2).powf(0.0009);
    let hand = |side_um: f64| area_density * side_um * side_um + edge_density * 3.0 * side_um;
    let side = pixel::fd_diffusion_side(1.5e-15).expect("side").expect("some");
    assert_eq!(side % 5, 0);
    let s = side as f64 / 1000.0;
    assert!(hand(s - 0.005) <= 1.5e-15 && hand(s + 0.005) >= 1.5e-15, "side {side} nm gives {:e} F", hand(s));
    assert!((hand(s) / 1.5e-15 - 1.0).abs() < 0.01, "side {side} nm gives {:e} F", hand(s));
}

#[test]
fn fd_diffusion_limits() {
    assert_eq!(pixel::fd_diffusion_side(0.0).expect("zero"), None);
    assert!(message(pixel::fd_diffusion_side(-1e-15)).contains("not a capacitance"));
    assert!(message(pixel::fd_diffusion_side(f64::NAN)).contains("not a capacitance"));
    assert!(message(pixel::fd_diffusion_side(0.01e-15)).contains("below"));
    assert!(message(pixel::fd_diffusion_side(1e-12)).contains("above"));
}

#[test]
fn column_load_follows_the_sizing() {
    let chosen = sizing::chosen();
    let text = cell_text(&chosen, "column_load");
    assert!(text.contains(".subckt column_load COL IBIAS VSS\n"), "{text}");
    assert!(line_of(&text, "REF").starts_with("XREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 "));
    let m6 = line_of(&text, "M6");
    assert!(m6.starts_with("XM6 COL gate6 VSS VSS sky130_fd_pr__nfet_01v8 "), "{m6}");
    assert_eq!(parameter(m6, "w"), chosen.m6.width());
    assert!(line_of(&text, "M7").starts_with("XM7 COL COL VSS VSS sky130_fd_pr__nfet_01v8_lvt "));
    assert_eq!(text.matches("sky130_fd_pr__res_high_po_0p35 l=100\n").count(), 10, "{text}");
    assert!(line_of(&text, "RF_R0").starts_with("XRF_R0 IBIAS "));
    assert!(line_of(&text, "RF_R9").contains(" gate6 VSS "));
    assert_eq!(text.matches("XCF_C").count(), 4);
    assert_eq!(text.matches("sky130_fd_pr__cap_mim_m3_1 w=20 l=20").count(), 4);
    assert_eq!(text.matches("XDUM").count(), column_load::MIRROR_DUMMIES);

    let without = cell_text(&chosen, "column_load_nom7");
    assert!(!without.contains("XM7 "), "{without}");
    assert_eq!(without.lines().filter(|l| l.starts_with('X')).count(), text.lines().filter(|l| l.starts_with('X')).count() - 1);
}

#[test]
fn filter_parts_split_on_the_grid() {
    let resistor = column_load::filter_resistor(1000.0).expect("resistor");
    assert_eq!(ferry_readout::Primitive::cell_name(&resistor), "res_hpo_w350_l100000_s10");
    let resistor = column_load::filter_resistor(100.0).expect("resistor");
    assert_eq!(ferry_readout::Primitive::cell_name(&resistor), "res_hpo_w350_l100000_s1");
    assert!(message(column_load::filter_resistor(100.005)).contains("equal segments"));
    assert!(message(column_load::filter_resistor(0.0)).contains("no length"));
    let capacitor = column_load::filter_capacitor(40.0).expect("capacitor");
    assert_eq!(ferry_readout::Primitive::cell_name(&capacitor), "mim_u20000_r2_c2_d0");
    let capacitor = column_load::filter_capacitor(30.0).expect("capacitor");
    assert_eq!(ferry_readout::Primitive::cell_name(&capacitor), "mim_u30000_r1_c1_d0");
    assert!(message(column_load::filter_capacitor(40.005)).contains("units per side"));
}

#[test]
fn sampling_capacitor_against_the_kit_density() {
    // 0.5 pF = 4 units of 2 fF/um^2 x 7.905^2 um^2, to 0.02 %
    let capacitor = cds::sampling_capacitor(0.5e-12).expect("capacitor");
    assert_eq!(capacitor.unit_um(), 7.905);
    assert!((cds::sampling_capacitance(capacitor.unit_um()) / 0.5e-12 - 1.0).abs() < 2e-4);
    assert!(message(cds::sampling_capacitor(0.0)).contains("not a capacitance"));
    assert!(message(cds::sampling_capacitor(f64::INFINITY)).contains("not a capacitance"));
    assert!(message(cds::sampling_capacitor(1e-14)).contains("outside"));
    assert!(message(cds::sampling_capacitor(1e-11)).contains("outside"));
}

#[test]
fn cds_has_switches_with_half_size_dummies() {
    let text = cell_text(&sizing::chosen(), "cds");
    assert!(text.contains(".subckt cds COL SHR SHRB SHS SHSB VR VS VSS\n"), "{text}");
    for (level, gate, complement, plate) in [("R", "SHR", "SHRB", "VR"), ("S", "SHS", "SHSB", "VS")] {
        let switch = line_of(&text, &format!("SW{level}"));
        let dummy = line_of(&text, &format!("DM{level}"));
        assert!(switch.starts_with(&format!("XSW{level} COL {gate} {plate} VSS ")), "{switch}");
        assert!(dummy.starts_with(&format!("XDM{level} {plate} {complement} {plate} VSS ")), "{dummy}");
        assert_eq!(parameter(dummy, "w") * 2.0, parameter(switch, "w"));
        assert_eq!(parameter(dummy, "l"), parameter(switch, "l"));
        assert_eq!(text.matches(&format!(" {plate} VSS sky130_fd_pr__cap_mim_m3_1")).count(), 4);
    }
}

#[test]
fn column_repeats_its_pixels() {
    let text = cell_text(&sizing::chosen(), "column");
    for row in 0..readout::ROWS {
        let line = line_of(&text, &format!("P{row}"));
        assert_eq!(line, format!("XP{row} VDD VRST TX{row} RST{row} RS{row} COL VSS pixel"));
    }
    assert_eq!(line_of(&text, "L"), "XL COL IBIAS VSS column_load");
    assert_eq!(line_of(&text, "C"), "XC COL SHR SHRB SHS SHSB VR VS VSS cds");
    let without = cell_text(&sizing::chosen(), "column_nom7");
    assert_eq!(line_of(&without, "L"), "XL COL IBIAS VSS column_load_nom7");
}

// ----------------------------------------------------------------------------
// Placing a child circuit
// ----------------------------------------------------------------------------

fn child() -> Circuit {
    let mut child = Circuit::new("child", &["A", "B"]);
    for name in ["X1", "X2"] {
        child.devices.push(Device {
            name: name.to_string(),
            element: Element::Instance(Instance { cell: "leaf".to_string() }),
            nets: vec!["A".to_string(), "inner".to_string(), "B".to_string()],
        });
    }
    child
}

#[test]
fn placing_renames_inner_nets_and_devices() {
    let mut parent = Circuit::new("parent", &["P"]);
    parent.place("U", &child(), &[("A", "P"), ("B", "VSS")]).expect("placed");
    let names: Vec<&str> = parent.devices.iter().map(|d| d.name.as_str()).collect();
    assert_eq!(names, ["U_X1", "U_X2"]);
    assert_eq!(parent.devices[0].nets, ["P", "U_inner", "VSS"]);
}

#[test]
fn placing_refuses_bad_connections() {
    let mut parent = Circuit::new("parent", &["P"]);
    assert!(message(parent.place("U", &child(), &[("A", "P")])).contains("port B of child is not connected"));
    assert!(message(parent.place("U", &child(), &[("A", "P"), ("B", "Q"), ("B", "R")])).contains("connected twice"));
    assert!(message(parent.place("U", &child(), &[("A", "P"), ("B", "Q"), ("C", "R")])).contains("no port C"));
    parent.place("U", &child(), &[("A", "P"), ("B", "Q")]).expect("placed");
    assert!(message(parent.place("U", &child(), &[("A", "P"), ("B", "Q")])).contains("two devices named U_X1"));
}

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------

#[test]
fn naming_a_readout_cell_builds_the_schematics_only() {
    let out = scratch("readout_build");
    let run = ferry(&["build", "--out", out.to_str().expect("path"), "column"]);
    assert!(run.ok, "{}", run.stderr);
    for name in readout::CELLS {
        assert!(run.stdout.contains(&format!("built {name} (schematic)")), "{}", run.stdout);
        assert!(out.join("spice").join(format!("{name}.spice")).is_file());
    }
    assert!(!out.join("gds").exists());
}
