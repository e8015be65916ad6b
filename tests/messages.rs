// ----------------------------------------------------------------------------
// messages.rs : what a cut kit, a file or a count past its range reports
// ----------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::Path;

use common::*;
use ferry_readout::kit::Kit;
use ferry_readout::models::Flavour;
use ferry_readout::primitives::finger::FingerDevice;
use ferry_readout::{matrix, Error};

fn message<T>(result: Result<T, Error>) -> String {
    match result {
        Ok(_) => panic!("must fail"),
        Err(err) => err.to_string(),
    }
}

/// Words that the system uses for a file in place of a folder.
const SYSTEM_WORDS: [&str; 3] = ["File exists", "Not a directory", "os error"];

// ----------------------------------------------------------------------------
// Model file cut short
// ----------------------------------------------------------------------------

/// The models up to the card that starts with `card`, as a file cut there.
fn cut_before(card: &'static str) -> impl Fn(&str) -> String {
    move |text: &str| {
        assert_eq!(text.matches(card).count(), 1, "{card:?} must occur exactly once");
        text[..text.find(card).unwrap()].to_string()
    }
}

fn models_file(root: &Path) -> String {
    root.join("nokit").join(FET_MODELS).display().to_string()
}

#[test]
fn cut_models_name_the_file_and_the_missing_bins() {
    let root = nokit("nokit_cut_at_30", unchanged, cut_before(".model nshort_model.30 "));
    let kit = Kit::open(&root, "nokit").unwrap();
    let text = message(FingerDevice::new(&kit, Flavour::Regular, 420, 150, 1));
    assert!(text.contains("kit nokit") && text.contains(&models_file(&root)), "{text}");
    assert!(text.contains("nshort_model") && text.contains("29 bins read"), "{text}");
    assert!(text.contains("finger widths 420 to 3000 nm at lengths 150 to 20200 nm"), "{text}");
    assert!(!text.contains("outside the bins"), "{text}");

    // a size that the remaining bins hold is refused all the same
    let text = message(FingerDevice::new(&kit, Flavour::Regular, 5000, 1000, 1));
    assert!(text.contains("missing the bins of nshort_model"), "{text}");
}

#[test]
fn models_cut_before_the_last_bin_name_it() {
    let root = nokit("nokit_cut_at_48", unchanged, cut_before(".model nshort_model.48 "));
    let kit = Kit::open(&root, "nokit").unwrap();
    let text = message(FingerDevice::new(&kit, Flavour::Regular, 1000, 500, 2));
    assert!(text.contains("finger widths 420 to 550 nm at lengths 150 to 180 nm (47 bins read)"), "{text}");
    assert!(text.contains(&models_file(&root)), "{text}");
}

#[test]
fn models_cut_before_a_model_name_it() {
    let root = nokit("nokit_cut_at_lvt", unchanged, cut_before(".model nlowvt_model.1 "));
    let kit = Kit::open(&root, "nokit").unwrap();
    let text = message(FingerDevice::new(&kit, Flavour::LowVt, 1000, 500, 2));
    assert!(text.contains(&models_file(&root)) && text.contains("hold no bins of nlowvt_model"), "{text}");
}

#[test]
fn whole_models_hold_every_flavour() {
    let root = nokit("nokit_whole_models", unchanged, unchanged);
    let kit = Kit::open(&root, "nokit").unwrap();
    for flavour in Flavour::ALL {
        assert!(flavour.bins(&kit).is_ok(), "{flavour:?}");
    }
}

#[test]
fn cut_models_stop_build_and_list() {
    let root = nokit("nokit_cut_command", unchanged, cut_before(".model nshort_model.30 "));
    let dir = scratch("nokit_cut_command_out");
    let cell = "nfet_w420_l150_nf1";
    let run = ferry_nokit(&root, &["build", "--out", dir.to_str().unwrap(), cell]);
    assert!(!run.ok && run.stderr.contains(&models_file(&root)) && run.stderr.contains("missing the bins"), "{}", run.stderr);
    assert!(!run.stderr.contains("outside the bins"), "{}", run.stderr);
    assert!(views_of(&dir, cell).is_empty());

    let run = ferry_nokit(&root, &["list"]);
    assert!(!run.ok && run.stderr.contains("missing the bins of nshort_model"), "{}", run.stderr);
}

// ----------------------------------------------------------------------------
// Kit variables
// ----------------------------------------------------------------------------

#[test]
fn empty_pdk_root_is_named_empty() {
    let run = execute(ferry_command(&["list"]).env("PDK_ROOT", ""));
    assert!(!run.ok && run.stderr.contains("PDK_ROOT is empty"), "{}", run.stderr);
    assert!(!run.stderr.contains("not a folder"), "{}", run.stderr);

    let run = execute(ferry_command(&["list"]).env_remove("PDK_ROOT"));
    assert!(!run.ok && run.stderr.contains("PDK_ROOT is not set"), "{}", run.stderr);
}

#[test]
fn empty_pdk_is_named_empty() {
    let run = execute(ferry_command(&["list"]).env("PDK", ""));
    assert!(!run.ok && run.stderr.contains("PDK is empty"), "{}", run.stderr);
    assert!(!run.stderr.contains("layer properties"), "{}", run.stderr);

    let text = message(Kit::open(&kit_folder(), ""));
    assert!(text.contains("kit name is empty"), "{text}");
}

#[test]
fn pdk_root_that_is_a_file_is_named_a_file() {
    let dir = scratch("pdk_root_file");
    let file = dir.join("pdk");
    fs::write(&file, "").unwrap();
    let text = message(Kit::open(&file, "nokit"));
    assert!(text.contains(&format!("PDK_ROOT {} is a file, not a folder", file.display())), "{text}");

    let run = execute(ferry_command(&["list"]).env("PDK_ROOT", &file).env("PDK", "nokit"));
    assert!(!run.ok && run.stderr.contains("is a file, not a folder"), "{}", run.stderr);
}

#[test]
fn kit_that_is_a_file_is_named_a_file() {
    let dir = scratch("kit_file");
    fs::write(dir.join("nokit"), "").unwrap();
    let text = message(Kit::open(&dir, "nokit"));
    assert!(text.contains(&format!("{} is a file, not a folder", dir.join("nokit").display())), "{text}");

    let text = message(Kit::open(&dir.join("absent"), "nokit"));
    assert!(text.contains("kit nokit not found") && text.contains("is not a folder"), "{text}");
}

// ----------------------------------------------------------------------------
// Output folders
// ----------------------------------------------------------------------------

fn assert_named_a_file(stderr: &str, file: &Path) {
    assert!(stderr.contains(&format!("{} is a file, not a folder", file.display())), "{stderr}");
    for words in SYSTEM_WORDS {
        assert!(!stderr.contains(words), "{stderr}");
    }
}

#[test]
fn out_that_is_a_file_is_named_a_file() {
    let dir = scratch("out_file");
    let file = dir.join("out");
    fs::write(&file, "").unwrap();
    for cell in ["nfet_w1000_l500_nf2", "pixel"] {
        let run = ferry(&["build", "--out", file.to_str().unwrap(), cell]);
        assert!(!run.ok, "{cell}");
        assert_named_a_file(&run.stderr, &file);
    }

    let below = file.join("cells");
    let run = ferry(&["build", "--out", below.to_str().unwrap(), "ptap_ring_w1000_h1000_r290"]);
    assert!(!run.ok);
    assert_named_a_file(&run.stderr, &file);
    assert_eq!(fs::read(&file).unwrap(), b"");
}

#[test]
fn gmid_out_that_is_a_file_is_named_a_file() {
    let dir = scratch("gmid_out_file");
    let file = dir.join("tables");
    fs::write(&file, "").unwrap();
    let args = [
        "gmid", "--out", "tables", "--flavour", "nfet_01v8", "--corner", "tt_27", "--width", "1", "--length", "0.15", "-j", "1",
    ];
    let run = execute(ferry_command(&args).current_dir(&dir));
    assert!(!run.ok);
    assert_named_a_file(&run.stderr, Path::new("tables"));
    assert!(!dir.join("build").exists());
}

// ----------------------------------------------------------------------------
// Counts past their ranges
// ----------------------------------------------------------------------------

/// Names with a count just past either end of its range or negative, and
/// the range that the message must give.
const COUNTS_PAST: [(&str, &str); 20] = [
    ("nfet_w1000_l500_nf0", "1 to 64"),
    ("nfet_w1000_l500_nf-1", "1 to 64"),
    ("nfet_w1000_l500_nf65", "1 to 64"),
    ("nfet_pair_abba_w1000_l500_nf0", "4 to 64 fingers per device in steps of 4"),
    ("nfet_pair_abba_w1000_l500_nf-4", "4 to 64 fingers per device in steps of 4"),
    ("nfet_pair_inter_w1000_l500_nf68", "4 to 64 fingers per device in steps of 4"),
    ("nfet_mirror_w1000_l1000_r1x0", "ratio is 1 to 16"),
    ("nfet_mirror_w1000_l1000_r1x-1", "ratio is 1 to 16"),
    ("nfet_mirror_w1000_l1000_r1x17", "ratio is 1 to 16"),
    ("mim_u2000_r0_c2_d0", "rows of 0 is outside 1 to 16"),
    ("mim_u2000_r-1_c2_d0", "rows of -1 is outside 1 to 16"),
    ("mim_u2000_r17_c2_d0", "rows of 17 is outside 1 to 16"),
    ("mim_u2000_r2_c0_d0", "columns of 0 is outside 1 to 16"),
    ("mim_u2000_r2_c-2_d0", "columns of -2 is outside 1 to 16"),
    ("mim_u2000_r2_c17_d0", "columns of 17 is outside 1 to 16"),
    ("mim_u2000_r2_c2_d-1", "dummy rings of -1 is outside 0 to 1"),
    ("mim_u2000_r2_c2_d2", "dummy rings of 2 is outside 0 to 1"),
    ("res_hpo_w690_l2000_s0", "segments of 0 is outside 1 to 32"),
    ("res_hpo_w690_l2000_s-1", "segments of -1 is outside 1 to 32"),
    ("res_hpo_w690_l2000_s33", "segments of 33 is outside 1 to 32"),
];

/// Names with each count at the ends of its range.
const COUNTS_INSIDE: [&str; 12] = [
    "nfet_w1000_l500_nf1",
    "nfet_w1000_l500_nf64",
    "nfet_pair_abba_w1000_l500_nf4",
    "nfet_pair_inter_w1000_l500_nf64",
    "nfet_mirror_w1000_l1000_r1x1",
    "nfet_mirror_w1000_l1000_r1x16",
    "mim_u2000_r1_c1_d0",
    "mim_u2000_r16_c16_d1",
    "res_hpo_w690_l2000_s1",
    "res_hpo_w690_l2000_s32",
    "mim_u2000_r16_c1_d0",
    "mim_u2000_r1_c16_d0",
];

#[test]
fn counts_at_the_ends_of_their_ranges_are_taken() {
    let kit = kit();
    for name in COUNTS_INSIDE {
        let cell = matrix::by_name(&kit, name).unwrap_or_else(|err| panic!("{name}: {err}"));
        assert_eq!(cell.cell_name(), name);
    }
}

#[test]
fn counts_past_their_ranges_give_the_range() {
    let kit = kit();
    for (name, range) in COUNTS_PAST {
        let text = message(matrix::by_name(&kit, name).map(|cell| cell.cell_name()));
        assert!(text.contains(range) && !text.contains(name), "{name}: {text}");
    }
}

#[test]
fn counts_past_their_ranges_name_the_cell_once() {
    let dir = scratch("counts_past");
    for (name, range) in COUNTS_PAST {
        let run = ferry(&["build", "--out", dir.to_str().unwrap(), name]);
        assert!(!run.ok && run.stderr.contains(range), "{name}: {}", run.stderr);
        assert_eq!(run.stderr.matches(name).count(), 1, "{name}: {}", run.stderr);
        assert!(views_of(&dir, name).is_empty(), "{name}");
    }
}
