// ----------------------------------------------------------------------------
// command_line.rs : help, list, build options and date stamps
// ----------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::Path;

use common::*;
use gds21::GdsLibrary;

/// Words of a text, so that column widths do not matter.
fn words(text: &str) -> String {
    text.split_whitespace().collect::<Vec<_>>().join(" ")
}

// ----------------------------------------------------------------------------
// Help
// ----------------------------------------------------------------------------

#[test]
fn help_needs_no_kit() {
    for args in [["--help"], ["help"]] {
        let run = execute(ferry_command(&args).env_remove("PDK_ROOT"));
        assert!(run.ok && run.stdout.contains("ferry build") && run.stdout.contains("ferry list"), "{}", run.stderr);
        let run = execute(ferry_command(&args).env("PDK_ROOT", "/nonexistent").env("PDK", "nokit"));
        assert!(run.ok && run.stdout.contains("ferry build"), "{}", run.stderr);
    }
}

#[test]
fn missing_or_unknown_command_fails() {
    let run = ferry(&[]);
    assert!(!run.ok && run.stderr.contains("usage"), "{}", run.stderr);
    let run = ferry(&["draw"]);
    assert!(!run.ok && run.stderr.contains("unknown command draw"), "{}", run.stderr);
}

// ----------------------------------------------------------------------------
// List
// ----------------------------------------------------------------------------

const RANGES: [&str; 7] = [
    "finger width 420 to 1010000 nm",
    "length 150 to 20200 nm",
    "fingers 1 to 64",
    "inner width 630 to 200000 nm",
    "inner height 630 to 200000 nm",
    "ring width 290 to 2000 nm",
    "nfet_lvt_w<W>_l<L>_nf<F>",
];

#[test]
fn list_gives_kinds_ranges_and_matrix() {
    let run = ferry(&["list"]);
    assert!(run.ok, "{}", run.stderr);
    let listing = words(&run.stdout);
    for range in RANGES {
        assert!(listing.contains(range), "{range} missing from:\n{}", run.stdout);
    }
    for cell in ["nfet_w420_l150_nf1", "nfet_lvt_w2000_l500_nf8", "ptap_ring_w10000_h4000_r410"] {
        assert!(run.stdout.lines().any(|line| line.trim() == cell), "{cell} missing from:\n{}", run.stdout);
    }
}

/// Section 2 of the datasheet, with the digit groups of its numbers closed.
fn datasheet_limits() -> String {
    let text = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("doc/primitives.rst")).unwrap();
    let start = text.find("2. Parameters and limits").expect("section 2 of the datasheet");
    let end = text[start..].find("3. Drawing rules").expect("section 3 of the datasheet") + start;
    let section: Vec<char> = text[start..end].chars().collect();
    let mut closed = String::new();
    for (i, &c) in section.iter().enumerate() {
        let between_digits = i > 0
            && i + 1 < section.len()
            && section[i - 1].is_ascii_digit()
            && section[i + 1].is_ascii_digit();
        if !(c == ' ' && between_digits) {
            closed.push(c);
        }
    }
    closed
}

#[test]
fn list_ranges_match_the_datasheet() {
    let run = ferry(&["list"]);
    assert!(run.ok, "{}", run.stderr);
    let datasheet = datasheet_limits();
    let mut ranges = 0;
    for line in run.stdout.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        for (i, word) in words.iter().enumerate() {
            if *word == "to" && i > 0 && i + 1 < words.len() {
                let range = format!("{} to {}", words[i - 1], words[i + 1]);
                assert!(datasheet.contains(&range), "{range} is not in section 2 of the datasheet");
                ranges += 1;
            }
        }
    }
    assert!(ranges >= 6, "only {ranges} ranges in:\n{}", run.stdout);
}

// ----------------------------------------------------------------------------
// Build options
// ----------------------------------------------------------------------------

#[test]
fn build_names_its_folder() {
    let dir = scratch("build_folder");
    let out = dir.to_str().unwrap();
    let run = ferry(&["build", "--out", out, "ptap_ring_w1000_h1000_r290"]);
    assert!(run.ok && run.stdout.contains(out), "{}{}", run.stdout, run.stderr);
}

#[test]
fn empty_or_repeated_out_is_refused() {
    let dir = scratch("out_options");
    let out = dir.to_str().unwrap();
    let run = ferry(&["build", "--out", "", "ptap_ring_w1000_h1000_r290"]);
    assert!(!run.ok && run.stderr.contains("--out"), "{}", run.stderr);
    let run = ferry(&["build", "--out", out, "--out", out, "ptap_ring_w1000_h1000_r290"]);
    assert!(!run.ok && run.stderr.contains("--out"), "{}", run.stderr);
    let run = ferry(&["build", "ptap_ring_w1000_h1000_r290", "--out"]);
    assert!(!run.ok && run.stderr.contains("--out"), "{}", run.stderr);
    assert!(views_of(&dir, "ptap_ring_w1000_h1000_r290").is_empty());
}

#[test]
fn a_name_given_twice_is_built_once() {
    let dir = scratch("twice");
    let name = "ptap_ring_w1000_h1000_r290";
    let run = ferry(&["build", "--out", dir.to_str().unwrap(), name, name]);
    assert!(run.ok, "{}", run.stderr);
    assert_eq!(run.stdout.matches(name).count(), 1, "{}", run.stdout);
}

// ----------------------------------------------------------------------------
// Date stamps
// ----------------------------------------------------------------------------

const CELL: &str = "nfet_lvt_w1000_l500_nf2";

/// GDS bytes of CELL built with SOURCE_DATE_EPOCH set to `epoch`, or unset.
fn gds_bytes(folder: &str, epoch: Option<&str>) -> Vec<u8> {
    let dir = scratch(folder);
    let mut command = ferry_command(&["build", "--out", dir.to_str().unwrap(), CELL]);
    match epoch {
        Some(value) => command.env("SOURCE_DATE_EPOCH", value),
        None => command.env_remove("SOURCE_DATE_EPOCH"),
    };
    let run = execute(&mut command);
    assert!(run.ok, "{}", run.stderr);
    fs::read(dir.join("gds").join(format!("{CELL}.gds"))).unwrap()
}

fn stamp(bytes: &[u8]) -> String {
    let library = GdsLibrary::from_bytes(bytes.to_vec()).unwrap();
    format!("{} {}", library.dates.modified, library.structs[0].dates.modified)
}

#[test]
fn builds_are_reproducible() {
    assert_eq!(gds_bytes("stamp_first", None), gds_bytes("stamp_second", None));
    assert_eq!(gds_bytes("stamp_third", Some("86400")), gds_bytes("stamp_fourth", Some("86400")));
}

#[test]
fn source_date_epoch_sets_the_stamp() {
    let unset = gds_bytes("stamp_unset", None);
    assert_eq!(stamp(&unset), "1970-01-01 00:00:00 1970-01-01 00:00:00");
    let set = gds_bytes("stamp_set", Some("1767225600"));
    assert_eq!(stamp(&set), "2026-01-01 00:00:00 2026-01-01 00:00:00");
    let last = gds_bytes("stamp_last", Some("253402300799"));
    assert_eq!(stamp(&last), "9999-12-31 23:59:59 9999-12-31 23:59:59");
}

#[test]
fn garbled_source_date_epoch_fails() {
    for value in ["12x", "", "-1", "1.5", "253402300800"] {
        let dir = scratch("stamp_garbled");
        let run = execute(ferry_command(&["build", "--out", dir.to_str().unwrap(), CELL]).env("SOURCE_DATE_EPOCH", value));
        assert!(!run.ok && run.stderr.contains("SOURCE_DATE_EPOCH"), "{value:?}: {}", run.stderr);
        assert!(views_of(&dir, CELL).is_empty(), "{value:?}");
    }
}
