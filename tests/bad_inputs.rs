// ----------------------------------------------------------------------------
// bad_inputs.rs : sizes, names, kits and folders that are refused
// ----------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::Path;

use common::*;
use ferry_readout::kit::Kit;
use ferry_readout::models::Flavour;
use ferry_readout::primitives::finger::FingerDevice;
use ferry_readout::primitives::ring::GuardRing;
use ferry_readout::{matrix, write_views, Error, Primitive};

fn message<T>(result: Result<T, Error>) -> String {
    match result {
        Ok(_) => panic!("must fail"),
        Err(err) => err.to_string(),
    }
}

/// Largest multiple of the 5 nm grid that an i64 holds.
const TOP_OF_GRID: i64 = i64::MAX - i64::MAX % 5;

// ----------------------------------------------------------------------------
// Guard ring sizes
// ----------------------------------------------------------------------------

#[test]
fn ring_maximum_sizes() {
    assert!(GuardRing::new(200_000, 200_000, 2_000).is_ok());
    let text = message(GuardRing::new(200_005, 1000, 290));
    assert!(text.contains("inner width of 200005 nm") && text.contains("maximum of 200000 nm"), "{text}");
    let text = message(GuardRing::new(1000, 200_005, 290));
    assert!(text.contains("inner height of 200005 nm") && text.contains("maximum of 200000 nm"), "{text}");
    let text = message(GuardRing::new(1000, 1000, 2_005));
    assert!(text.contains("ring width of 2005 nm") && text.contains("maximum of 2000 nm"), "{text}");
}

#[test]
fn largest_ring_is_written() {
    let dir = scratch("largest_ring");
    let cell = GuardRing::new(200_000, 200_000, 2_000).unwrap();
    write_views(&cell, &kit(), &dir).unwrap();
    assert_eq!(views_of(&dir, &cell.cell_name()).len(), 3);
}

#[test]
fn ring_sizes_near_the_integer_limit() {
    for value in [TOP_OF_GRID, i64::MAX, i64::MIN, -TOP_OF_GRID, 1_000_000_000_000] {
        assert!(GuardRing::new(value, 1000, 290).is_err(), "inner width {value}");
        assert!(GuardRing::new(1000, value, 290).is_err(), "inner height {value}");
        assert!(GuardRing::new(1000, 1000, value).is_err(), "ring width {value}");
    }
}

#[test]
fn ring_names_past_the_limits_write_nothing() {
    let dir = scratch("ring_names");
    let out = dir.to_str().unwrap();
    let names = [
        "ptap_ring_w1000000000000_h1000_r290",
        "ptap_ring_w1000_h1000_r9223372036854775805",
        "ptap_ring_w9223372036854775805_h9223372036854775805_r290",
    ];
    for name in names {
        let run = ferry(&["build", "--out", out, name]);
        assert!(!run.ok && run.stderr.contains(name) && run.stderr.contains("maximum"), "{name}: {}", run.stderr);
        assert!(views_of(&dir, name).is_empty(), "{name}");
    }

    let name = "ptap_ring_w99999999999999999999_h1000_r290";
    let run = ferry(&["build", "--out", out, name]);
    assert!(!run.ok && run.stderr.contains("99999999999999999999") && run.stderr.contains("does not fit"), "{}", run.stderr);
    assert!(views_of(&dir, name).is_empty());
}

// ----------------------------------------------------------------------------
// Finger device sizes
// ----------------------------------------------------------------------------

#[test]
fn finger_sizes_near_the_integer_limit() {
    let kit = kit();
    for value in [TOP_OF_GRID, i64::MAX, i64::MIN, -TOP_OF_GRID] {
        assert!(FingerDevice::new(&kit, Flavour::Regular, value, 500, 2).is_err(), "width {value}");
        assert!(FingerDevice::new(&kit, Flavour::Regular, 1000, value, 2).is_err(), "length {value}");
    }
    assert!(FingerDevice::new(&kit, Flavour::Regular, 1000, 500, u32::MAX).is_err());
}

#[test]
fn largest_finger_device_fits_gds() {
    let kit = kit();
    let cell = FingerDevice::new(&kit, Flavour::LowVt, 1_010_000, 20_200, 64).unwrap();
    let layout = cell.layout();
    let outline = layout.bbox().unwrap();
    assert!(outline.x1 < i32::MAX as i64 / 2 && outline.y1 < i32::MAX as i64 / 2, "{outline:?}");
    layout.to_gds(&kit).unwrap();
}

#[test]
fn finger_names_past_the_limits_write_nothing() {
    let dir = scratch("finger_names");
    let out = dir.to_str().unwrap();
    for (name, expected) in [
        ("nfet_w1000_l500_nf65", "1 to 64"),
        ("nfet_w1000_l500_nf4294967297", "1 to 64"),
        ("nfet_w1000_l500_nf99999999999999999999", "does not fit"),
        ("nfet_w9223372036854775805_l500_nf2", "outside the bins"),
        ("nfet_w1000_l99999999999999999999_nf2", "does not fit"),
    ] {
        let run = ferry(&["build", "--out", out, name]);
        assert!(!run.ok && run.stderr.contains(expected), "{name}: {}", run.stderr);
        assert!(views_of(&dir, name).is_empty(), "{name}");
    }
}

// ----------------------------------------------------------------------------
// Cell names
// ----------------------------------------------------------------------------

const NOT_CANONICAL: [(&str, &str); 5] = [
    ("nfet_w01000_l500_nf2", "nfet_w1000_l500_nf2"),
    ("nfet_w+1000_l500_nf+2", "nfet_w1000_l500_nf2"),
    ("nfet_lvt_w1000_l0500_nf02", "nfet_lvt_w1000_l500_nf2"),
    ("ptap_ring_w+1000_h01000_r290", "ptap_ring_w1000_h1000_r290"),
    ("ptap_ring_w1000_h1000_r0290", "ptap_ring_w1000_h1000_r290"),
];

#[test]
fn non_canonical_names_are_refused() {
    let kit = kit();
    for (name, canonical) in NOT_CANONICAL {
        let text = message(matrix::by_name(&kit, name).map(|cell| cell.cell_name()));
        assert!(text.contains(name) && text.contains(canonical), "{name}: {text}");
    }
}

#[test]
fn non_canonical_names_write_nothing() {
    let dir = scratch("non_canonical");
    let out = dir.to_str().unwrap();
    for (name, canonical) in NOT_CANONICAL {
        let run = ferry(&["build", "--out", out, name]);
        assert!(!run.ok && run.stderr.contains(canonical), "{name}: {}", run.stderr);
        assert!(views_of(&dir, name).is_empty() && views_of(&dir, canonical).is_empty(), "{name}");
    }
}

// ----------------------------------------------------------------------------
// Layer properties
// ----------------------------------------------------------------------------

const DIFF: &str = "<name>diff.drawing - 65/20</name>";
const MET1_PIN: &str = "<name>met1.pin - 68/16</name>";

fn open_nokit(root: &Path) -> Result<Kit, Error> {
    Kit::open(root, "nokit")
}

#[test]
fn unchanged_copy_opens() {
    let root = nokit("nokit_unchanged", unchanged, unchanged);
    assert!(open_nokit(&root).is_ok());
}

#[test]
fn garbled_layer_entry_fails() {
    let root = nokit(
        "nokit_garbled_diff",
        |text| replace_once(text, DIFF, "<name>diff.drawing - 65/2O</name>"),
        unchanged,
    );
    let text = message(open_nokit(&root));
    assert!(text.contains("nokit") && text.contains("diff.drawing") && text.contains("65/2O"), "{text}");

    let dir = scratch("nokit_garbled_diff_out");
    let run = ferry_nokit(&root, &["build", "--out", dir.to_str().unwrap(), "nfet_w1000_l500_nf2"]);
    assert!(!run.ok && run.stderr.contains("diff.drawing"), "{}", run.stderr);
    assert!(views_of(&dir, "nfet_w1000_l500_nf2").is_empty());
}

#[test]
fn missing_layer_entry_fails() {
    let root = nokit("nokit_missing_diff", |text| replace_once(text, DIFF, ""), unchanged);
    let text = message(open_nokit(&root));
    assert!(text.contains("nokit") && text.contains("diff.drawing") && text.contains("missing"), "{text}");
}

#[test]
fn garbled_pin_entry_fails() {
    let root = nokit(
        "nokit_garbled_pin",
        |text| replace_once(text, MET1_PIN, "<name>met1.pin - 68/1x</name>"),
        unchanged,
    );
    let text = message(open_nokit(&root));
    assert!(text.contains("met1.pin") && text.contains("68/1x"), "{text}");
}

#[test]
fn boundary_purpose_is_the_outline_layer_only() {
    let root = nokit(
        "nokit_boundary",
        |text| replace_once(text, "<name>prBoundary.boundary - 235/4</name>", "<name>prBoundary.drawing - 235/4</name>"),
        unchanged,
    );
    let text = message(open_nokit(&root));
    assert!(text.contains("prBoundary.boundary") && text.contains("missing"), "{text}");
}

// ----------------------------------------------------------------------------
// Model cards
// ----------------------------------------------------------------------------

const BIN_29: &str = ".model nshort_model.29 nmos\n+ level = 54 lmin = 5E-7 ";

#[test]
fn garbled_model_card_fails() {
    let root = nokit(
        "nokit_garbled_card",
        unchanged,
        |text| replace_once(text, BIN_29, ".model nshort_model.29 nmos\n+ level = 54 lmin = 5E-7x "),
    );
    let text = message(open_nokit(&root));
    assert!(text.contains("nshort_model") && text.contains("bin 29") && text.contains("lmin"), "{text}");

    let dir = scratch("nokit_garbled_card_out");
    let run = ferry_nokit(&root, &["build", "--out", dir.to_str().unwrap(), "nfet_w2000_l500_nf8"]);
    assert!(!run.ok && run.stderr.contains("bin 29") && !run.stderr.contains("outside the bins"), "{}", run.stderr);
    assert!(views_of(&dir, "nfet_w2000_l500_nf8").is_empty());
}

#[test]
fn model_card_without_an_edge_fails() {
    let root = nokit(
        "nokit_card_without_lmin",
        unchanged,
        |text| replace_once(text, BIN_29, ".model nshort_model.29 nmos\n+ level = 54 "),
    );
    let text = message(open_nokit(&root));
    assert!(text.contains("nshort_model") && text.contains("bin 29") && text.contains("lmin"), "{text}");
}

// ----------------------------------------------------------------------------
// Views all or none
// ----------------------------------------------------------------------------

fn small_device() -> FingerDevice {
    FingerDevice::new(&kit(), Flavour::Regular, 1000, 500, 2).unwrap()
}

#[test]
fn failed_gds_write_leaves_no_views() {
    // A folder in place of the file stops the write even for root.
    let dir = scratch("gds_blocked");
    let cell = small_device();
    let gds = dir.join("gds").join(format!("{}.gds", cell.cell_name()));
    fs::create_dir_all(&gds).unwrap();
    let text = message(write_views(&cell, &kit(), &dir));
    assert!(text.contains(&gds.display().to_string()) && text.contains("Is a directory"), "{text}");
    assert!(!text.contains("Boxed") && !text.contains("Os {"), "{text}");
    assert_eq!(views_of(&dir, &cell.cell_name()), vec![gds]);
}

#[test]
fn failed_lef_write_leaves_no_views() {
    let dir = scratch("lef_blocked");
    let cell = small_device();
    let lef = dir.join("lef").join(format!("{}.lef", cell.cell_name()));
    fs::create_dir_all(&lef).unwrap();
    let text = message(write_views(&cell, &kit(), &dir));
    assert!(text.contains(&lef.display().to_string()), "{text}");
    assert_eq!(views_of(&dir, &cell.cell_name()), vec![lef]);
}

#[test]
fn gds_folder_taken_by_a_file_leaves_no_views() {
    let dir = scratch("gds_is_a_file");
    fs::write(dir.join("gds"), "").unwrap();
    let cell = small_device();
    let run = ferry(&["build", "--out", dir.to_str().unwrap(), &cell.cell_name()]);
    assert!(!run.ok && run.stderr.contains("gds"), "{}", run.stderr);
    assert!(!run.stderr.contains("Boxed") && !run.stderr.contains("Os {"), "{}", run.stderr);
    assert!(!dir.join("spice").join(format!("{}.spice", cell.cell_name())).exists());
    assert!(!dir.join("lef").join(format!("{}.lef", cell.cell_name())).exists());
}

#[test]
fn kit_without_metal_pins_writes_nothing() {
    let root = nokit("nokit_without_pin", |text| replace_once(text, MET1_PIN, ""), unchanged);
    let dir = scratch("nokit_without_pin_out");
    for cell in ["nfet_w1000_l500_nf2", "ptap_ring_w1000_h1000_r290"] {
        let run = ferry_nokit(&root, &["build", "--out", dir.to_str().unwrap(), cell]);
        assert!(!run.ok && run.stderr.contains("met1.pin"), "{cell}: {}", run.stderr);
        assert!(views_of(&dir, cell).is_empty(), "{cell}");
    }
}
