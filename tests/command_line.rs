// ----------------------------------------------------------------------------
// command_line.rs : arguments, options, output and date stamps of ferry
// ----------------------------------------------------------------------------

mod common;

use std::ffi::OsStr;
use std::fs;
use std::io::{BufRead, BufReader};
use std::os::unix::ffi::OsStrExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use common::*;
use ferry_readout::{matrix, readout};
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
fn help_and_list_refuse_arguments_alike() {
    for args in [["help", "extra"], ["--help", "extra"], ["list", "extra"]] {
        let (status, stdout, stderr) = outcome(&mut ferry_command(&args));
        assert_eq!(status, 1, "{args:?}: {stderr}");
        assert!(stdout.is_empty(), "{args:?}: {stdout}");
        assert!(stderr.contains(&format!("{} takes no arguments but was given extra", args[0])), "{args:?}: {stderr}");
        assert!(stderr.contains("usage"), "{args:?}: {stderr}");
    }

    // refused before any kit is opened
    let run = execute(ferry_command(&["list", "extra"]).env("PDK_ROOT", "/nonexistent").env("PDK", "nokit"));
    assert!(!run.ok && run.stderr.contains("takes no arguments") && !run.stderr.contains("nokit"), "{}", run.stderr);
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

// ----------------------------------------------------------------------------
// Arguments that are not text
// ----------------------------------------------------------------------------

/// The ferry command with `bytes` as its last argument.
fn ferry_with_bytes(args: &[&str], bytes: &[u8]) -> Command {
    let mut command = ferry_command(args);
    command.arg(OsStr::from_bytes(bytes));
    command
}

#[test]
fn arguments_that_are_not_utf8_are_named() {
    let dir = scratch("not_utf8");
    let out = dir.to_str().unwrap();
    let cases: [(&[&str], &[u8], i32); 6] = [
        (&["build"], b"\xff", 1),
        (&["build", "--out", out], b"nfet_w1000_l500_nf2\xff", 1),
        (&["build", "--out"], b"out\xfe", 1),
        (&["gmid", "--length"], b"\xc3", 1),
        (&[], b"\xff", 1),
        (&["size", "--tables"], b"\xff", 2),
    ];
    for (args, bytes, wanted) in cases {
        let (status, stdout, stderr) = outcome(&mut ferry_with_bytes(args, bytes));
        assert_eq!(status, wanted, "{args:?} {bytes:?}: {stderr}");
        let lossy = String::from_utf8_lossy(bytes).to_string();
        assert!(stderr.contains(&format!("argument {lossy:?} is not UTF-8 text")), "{args:?}: {stderr}");
        assert!(!stderr.contains("panicked") && stdout.is_empty(), "{args:?}: {stdout}{stderr}");
    }
    assert!(views_of(&dir, "nfet_w1000_l500_nf2").is_empty());
}

/// Text outside ASCII is read as the name that it is.
#[test]
fn utf8_beyond_ascii_is_read_as_text() {
    let (status, _, stderr) = outcome(&mut ferry_with_bytes(&["build"], "nfet_w1000_l500_nf2\u{e9}".as_bytes()));
    assert_eq!(status, 1, "{stderr}");
    assert!(stderr.contains("unknown cell nfet_w1000_l500_nf2\u{e9}") && !stderr.contains("UTF-8"), "{stderr}");
}

// ----------------------------------------------------------------------------
// Closed output
// ----------------------------------------------------------------------------

/// Every view of the matrix and every readout schematic under `out`.
fn every_view_written(out: &Path) {
    let kit = kit();
    for cell in matrix::cells(&kit).unwrap() {
        assert_eq!(views_of(out, &cell.cell_name()).len(), 3, "{}", cell.cell_name());
    }
    for name in readout::CELLS.iter().chain(&["readout_levels"]) {
        assert!(out.join("spice").join(format!("{name}.spice")).is_file(), "{name}");
    }
    assert!(scratch_files(out).is_empty(), "{:?}", scratch_files(out));
}

/// `head -1`: the reader takes the first line and goes away while the
/// matrix is still being built.
#[test]
fn build_into_a_pipe_closed_after_one_line_writes_every_cell() {
    let dir = scratch("pipe_closed_after_one_line");
    let mut child = ferry_command(&["build", "--out", dir.to_str().unwrap()])
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    let mut reader = BufReader::new(child.stdout.take().unwrap());
    let mut first = String::new();
    reader.read_line(&mut first).unwrap();
    drop(reader);
    let output = child.wait_with_output().unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);

    assert_eq!(first.trim(), "built nfet_w420_l150_nf1");
    assert!(output.status.success(), "{:?}: {stderr}", output.status);
    assert!(!stderr.contains("panicked"), "{stderr}");
    every_view_written(&dir);
}

/// The pipe has no reader before the first line, so every line meets a
/// closed pipe whatever the timing.
#[test]
fn build_into_a_pipe_without_a_reader_writes_every_cell() {
    let dir = scratch("pipe_without_reader");
    let (reader, writer) = std::io::pipe().unwrap();
    drop(reader);
    let (status, _, stderr) = outcome(ferry_command(&["build", "--out", dir.to_str().unwrap()]).stdout(writer));
    assert_eq!(status, 0, "{stderr}");
    assert!(stderr.is_empty(), "{stderr}");
    every_view_written(&dir);
}

/// ferry size keeps the status of its prediction and writes its files.
#[test]
fn size_into_a_pipe_without_a_reader_keeps_its_status() {
    let dir = scratch("size_without_reader");
    let args = |name: &str| {
        let json = dir.join(format!("{name}.json"));
        let params = dir.join(format!("{name}.param"));
        ["size", "--json", json.to_str().unwrap(), "--params", params.to_str().unwrap()].map(str::to_string)
    };
    let (wanted, stdout, stderr) = outcome(&mut Command::new(env!("CARGO_BIN_EXE_ferry")).args(args("read")));
    assert!(wanted == 0 || wanted == 1, "{stdout}{stderr}");

    let (reader, writer) = std::io::pipe().unwrap();
    drop(reader);
    let mut command = Command::new(env!("CARGO_BIN_EXE_ferry"));
    command.args(args("closed")).stdout(writer);
    let (status, _, closed_stderr) = outcome(&mut command);
    assert_eq!(status, wanted, "{closed_stderr}");
    assert_eq!(closed_stderr, stderr);
    for ending in ["json", "param"] {
        let read = fs::read(dir.join(format!("read.{ending}"))).unwrap();
        assert_eq!(fs::read(dir.join(format!("closed.{ending}"))).unwrap(), read, "{ending}");
    }
}

/// Errors keep their status when nobody reads them.
#[test]
fn errors_into_a_pipe_without_a_reader_keep_their_status() {
    for (args, wanted) in [(&["draw"][..], 1), (&["build", "--fast"][..], 1), (&["size", "--fast"][..], 2)] {
        let (reader, writer) = std::io::pipe().unwrap();
        drop(reader);
        let (status, _, _) = outcome(ferry_command(args).stderr(writer));
        assert_eq!(status, wanted, "{args:?}");
    }
}

/// A full disk is not a reader going away: the build finishes and then
/// fails, and ferry size gives status 2.
#[test]
fn output_that_cannot_be_written_fails_after_the_work() {
    let dir = scratch("full_output");
    let full = || fs::OpenOptions::new().write(true).open("/dev/full").unwrap();
    let (status, _, stderr) = outcome(ferry_command(&["build", "--out", dir.to_str().unwrap()]).stdout(full()));
    assert_eq!(status, 1, "{stderr}");
    assert!(stderr.contains("standard output: No space left on device") && !stderr.contains("panicked"), "{stderr}");
    every_view_written(&dir);

    let (status, _, stderr) = outcome(ferry_command(&["size"]).stdout(full()));
    assert_eq!(status, 2, "{stderr}");
    assert!(stderr.contains("standard output") && !stderr.contains("panicked"), "{stderr}");
}

// ----------------------------------------------------------------------------
// Option values
// ----------------------------------------------------------------------------

/// A ferry command run in a folder of its own, with no ngspice on its PATH,
/// so that no value that gets through can start a simulation.
fn without_ngspice(folder: &Path, args: &[&str]) -> (i32, String, String) {
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    let mut command = ferry_command(args);
    command.current_dir(folder).env("PATH", &bin);
    outcome(&mut command)
}

fn gmid_without_ngspice(folder: &Path, args: &[&str]) -> (i32, String, String) {
    without_ngspice(folder, &[&["gmid"][..], args].concat())
}

#[test]
fn negative_and_garbled_values_are_named() {
    let folder = scratch("gmid_values");
    let cases: [(&[&str], &str); 12] = [
        (&["-j", "-1"], "-j of -1 is not a whole number of at least 1"),
        (&["-j", "0"], "-j of 0 is not a whole number of at least 1"),
        (&["-j", "1.5"], "-j of 1.5 is not a whole number of at least 1"),
        (&["-j", "two"], "-j of two is not a whole number of at least 1"),
        (&["-j", "99999999999999999999"], "-j of 99999999999999999999 is too large"),
        (&["--length", "-4"], "length -4 um is refused, because a length must be above zero"),
        (&["--length", "0"], "length 0 um is refused, because a length must be above zero"),
        (&["--length", "-0.15"], "length -0.15 um is refused"),
        (&["--width", "-1"], "width -1 um is refused, because a width must be above zero"),
        (&["--length", "long"], "length long is not a number"),
        (&["--out", "--length", "4"], "--out needs a value"),
        (&["--length", ""], "--length needs a value"),
    ];
    for (args, wanted) in cases {
        let (status, stdout, stderr) = gmid_without_ngspice(&folder, args);
        assert_eq!(status, 1, "{args:?}: {stderr}");
        assert!(stderr.contains(wanted), "{args:?}: {wanted} missing from:\n{stderr}");
        if args[1].starts_with('-') && args[0] != "--out" {
            assert!(!stderr.contains("needs a value"), "{args:?}: {stderr}");
        }
        assert!(stdout.is_empty(), "{args:?}: {stdout}");
    }
    assert!(!folder.join("build").exists() && !folder.join("data").exists());
}

/// One past each refused value is taken, and the run goes on to look for
/// ngspice.
#[test]
fn smallest_values_are_taken() {
    let folder = scratch("gmid_smallest_values");
    let args = ["--flavour", "nfet_01v8_lvt", "--corner", "tt_27", "--width", "0.42", "--length", "0.15", "-j", "1"];
    let (status, _, stderr) = gmid_without_ngspice(&folder, &[&args[..], &["--out", "tables"]].concat());
    assert_eq!(status, 1, "{stderr}");
    assert!(stderr.contains("ngspice could not be started"), "{stderr}");
}

#[test]
fn size_options_do_not_take_another_option_as_their_value() {
    for args in [["size", "--tables", "--sweep"], ["size", "--json", "--params"]] {
        let (status, _, stderr) = outcome(&mut ferry_command(&args));
        assert_eq!(status, 2, "{args:?}: {stderr}");
        assert!(stderr.contains(&format!("{} needs a value", args[1])), "{args:?}: {stderr}");
    }
}

fn model_without_ngspice(folder: &Path, args: &[&str]) -> (i32, String, String) {
    without_ngspice(folder, &[&["model"][..], args].concat())
}

#[test]
fn model_refuses_its_options_and_missing_inputs() {
    let folder = scratch("model_options");
    let cases: [(&[&str], &str); 5] = [
        (&["--bogus"], "unknown option --bogus"),
        (&["-j", "0"], "-j of 0 is not a whole number of at least 1"),
        (&["--spice"], "--spice needs a value"),
        (&["--out", "a", "--out", "b"], "--out is given twice"),
        (&[], "ferry build writes it"),
    ];
    for (args, wanted) in cases {
        let (status, _, stderr) = model_without_ngspice(&folder, args);
        assert_eq!(status, 1, "{args:?}: {stderr}");
        assert!(stderr.contains(wanted), "{args:?}: {wanted} missing from:\n{stderr}");
    }
    assert!(!folder.join("build").join("noise_model").join("report.txt").exists());
}

/// With the netlists in place, a missing ngspice fails every run.
#[test]
fn model_without_ngspice_fails() {
    let folder = scratch("model_no_ngspice");
    let spice = folder.join("netlists");
    ferry_readout::readout::write_schematics(&common::kit(), &ferry_readout::sizing::chosen(), &spice).unwrap();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    fs::create_dir_all(folder.join("tb")).unwrap();
    copy_folder(&root.join("tb/column"), &folder.join("tb/column"));
    let tables = root.join("data/gmid");
    let args = ["--spice", "netlists/spice", "--tables", tables.to_str().unwrap(), "-j", "1"];
    let (status, _, stderr) = model_without_ngspice(&folder, &args);
    assert_eq!(status, 1, "{stderr}");
    assert!(stderr.contains("8 of 8 runs failed") && stderr.contains("ngspice could not be started"), "{stderr}");
    assert!(!folder.join("build/noise_model/report.txt").exists());
}

fn copy_folder(from: &Path, to: &Path) {
    fs::create_dir_all(to).unwrap();
    for entry in fs::read_dir(from).unwrap() {
        let path = entry.unwrap().path();
        if path.is_file() {
            fs::copy(&path, to.join(path.file_name().unwrap())).unwrap();
        }
    }
}

// ----------------------------------------------------------------------------
// Committed tables
// ----------------------------------------------------------------------------

const SLICE: [&str; 8] = ["--flavour", "nfet_01v8_lvt", "--corner", "tt_27", "--width", "1", "--length", "4"];

fn committed_tables() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("data/gmid")
}

/// A folder with a data/gmid of its own, holding one stand-in table.
fn folder_with_tables(name: &str) -> PathBuf {
    let folder = scratch(name);
    fs::create_dir_all(folder.join("data/gmid")).unwrap();
    fs::write(folder.join("data/gmid/nfet_01v8_lvt_tt_27.tsv"), "stand-in\n").unwrap();
    folder
}

#[test]
fn slice_into_the_committed_tables_is_refused() {
    let folder = folder_with_tables("slice_refused");
    std::os::unix::fs::symlink(folder.join("data"), folder.join("link")).unwrap();
    let crate_tables = committed_tables();
    let before = fs::metadata(crate_tables.join("nfet_01v8_lvt_tt_27.tsv")).unwrap().modified().unwrap();

    let absolute = folder.join("data/gmid");
    let outs = [
        None,
        Some("data/gmid"),
        Some("./data/../data/gmid/"),
        Some("data/nothing/../gmid"),
        Some(absolute.to_str().unwrap()),
        Some("link/gmid"),
        Some(crate_tables.to_str().unwrap()),
    ];
    let slices: [&[&str]; 5] = [&SLICE, &SLICE[..2], &SLICE[2..4], &SLICE[4..6], &["--length", "0.5"]];
    for out in outs {
        for slice in slices {
            let mut args = slice.to_vec();
            if let Some(out) = out {
                args.extend(["--out", out]);
            }
            let (status, stdout, stderr) = gmid_without_ngspice(&folder, &args);
            assert_eq!(status, 1, "{args:?}: {stderr}");
            assert!(stderr.contains("holds the committed tables") && stderr.contains("--out"), "{args:?}: {stderr}");
            assert!(stdout.is_empty(), "{args:?}: {stdout}");
        }
    }
    assert_eq!(fs::read_to_string(folder.join("data/gmid/nfet_01v8_lvt_tt_27.tsv")).unwrap(), "stand-in\n");
    assert!(!folder.join("build").exists());
    let after = fs::metadata(crate_tables.join("nfet_01v8_lvt_tt_27.tsv")).unwrap().modified().unwrap();
    assert_eq!(before, after);
}

/// A slice goes to any other folder, and the whole set may go to data/gmid.
#[test]
fn slice_into_another_folder_is_taken() {
    let folder = folder_with_tables("slice_taken");
    for out in ["data/gmid_slice", "data", "data/gmid/slice", "tables"] {
        let (status, _, stderr) = gmid_without_ngspice(&folder, &[&SLICE[..], &["--out", out]].concat());
        assert_eq!(status, 1, "{out}: {stderr}");
        assert!(stderr.contains("ngspice could not be started") && !stderr.contains("committed"), "{out}: {stderr}");
    }
    let whole_table = ["--flavour", "nfet_03v3_nvt", "--corner", "tt_27", "--out", "elsewhere"];
    let (status, _, stderr) = gmid_without_ngspice(&folder, &whole_table);
    assert!(status == 1 && stderr.contains("ngspice could not be started"), "{stderr}");
    let (status, _, stderr) = gmid_without_ngspice(&folder, &["--out", "data/gmid", "-j", "2"]);
    assert!(status == 1 && stderr.contains("45 of 45 sweeps failed"), "{stderr}");
    assert_eq!(fs::read_to_string(folder.join("data/gmid/nfet_01v8_lvt_tt_27.tsv")).unwrap(), "stand-in\n");
}

// ----------------------------------------------------------------------------
// Centroid table
// ----------------------------------------------------------------------------

#[test]
fn centroid_error_is_printed_alone() {
    for args in [
        &["centroid", "nfet_w1000_l500_nf2"][..],
        &["centroid", "nfet_pair_abba_w1000_l500_nf4", "nfet_w1000_l500_nf2"][..],
    ] {
        let (status, stdout, stderr) = outcome(&mut ferry_command(args));
        assert_eq!(status, 1, "{args:?}: {stderr}");
        assert!(stdout.is_empty(), "{args:?} printed:\n{stdout}");
        assert!(stderr.contains("nfet_w1000_l500_nf2") && stderr.contains("two or more"), "{args:?}: {stderr}");
    }
    let (status, stdout, stderr) = outcome(&mut ferry_command(&["centroid", "nfet_pair_abba_w1000_l500_nf4"]));
    assert_eq!(status, 0, "{stderr}");
    assert!(stdout.starts_with("cell ") && stdout.contains("centroids of 1 cells"), "{stdout}");
}
