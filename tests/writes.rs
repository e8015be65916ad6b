// ----------------------------------------------------------------------------
// writes.rs : scratch names, renames and stale outputs
// ----------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::{Path, PathBuf};

use common::*;
use ferry_readout::gmid::table_path;
use ferry_readout::models::Flavour;
use ferry_readout::{matrix, readout};

/// An earlier file at `path`, with a second name for it in `keep` that an
/// in-place write would change too.
fn earlier_file(path: &Path, keep: &Path) {
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(path, "earlier\n").unwrap();
    fs::hard_link(path, keep).unwrap();
}

fn matrix_names() -> Vec<String> {
    matrix::cells(&kit()).unwrap().iter().map(|cell| cell.cell_name()).collect()
}

// ----------------------------------------------------------------------------
// Views
// ----------------------------------------------------------------------------

#[test]
fn views_are_renamed_into_place() {
    let dir = scratch("views_renamed");
    let cell = "nfet_w1000_l500_nf2";
    for view in ["spice", "gds", "lef"] {
        earlier_file(&dir.join(view).join(format!("{cell}.{view}")), &dir.join(format!("kept.{view}")));
    }
    let run = ferry(&["build", "--out", dir.to_str().unwrap(), cell]);
    assert!(run.ok, "{}", run.stderr);
    for view in ["spice", "gds", "lef"] {
        assert_eq!(fs::read_to_string(dir.join(format!("kept.{view}"))).unwrap(), "earlier\n", "{view}");
        let written = fs::read(dir.join(view).join(format!("{cell}.{view}"))).unwrap();
        assert_ne!(written, b"earlier\n", "{view}");
    }
    assert!(scratch_files(&dir).is_empty(), "{:?}", scratch_files(&dir));
}

/// The third cell of the matrix cannot be written, because a folder holds
/// the name of its GDS.
#[test]
fn matrix_build_that_stops_says_how_many_cells_it_wrote() {
    let dir = scratch("matrix_stops");
    let names = matrix_names();
    let total = names.len() + readout::CELLS.len();
    let blocked = dir.join("gds").join(format!("{}.gds", names[2]));
    fs::create_dir_all(&blocked).unwrap();

    let (status, stdout, stderr) = outcome(&mut ferry_command(&["build", "--out", dir.to_str().unwrap()]));
    assert_eq!(status, 1, "{stderr}");
    let wanted = format!("2 of {total} cells were written before this failure and none after it");
    assert!(stderr.contains(&format!("cell {}", names[2])) && stderr.contains(&wanted), "{stderr}");
    assert_eq!(stdout.lines().filter(|line| line.starts_with("built ")).count(), 2, "{stdout}");
    for name in &names[..2] {
        assert_eq!(views_of(&dir, name).len(), 3, "{name}");
    }
    assert_eq!(views_of(&dir, &names[2]), vec![blocked]);
    for name in &names[3..] {
        assert!(views_of(&dir, name).is_empty(), "{name}");
    }
    assert!(scratch_files(&dir).is_empty(), "{:?}", scratch_files(&dir));
}

#[test]
fn named_cells_that_stop_say_how_many_were_written() {
    let dir = scratch("named_stop");
    let out = dir.to_str().unwrap();
    let first = "ptap_ring_w1000_h1000_r290";
    let second = "nfet_w1000_l500_nf2";
    fs::create_dir_all(dir.join("lef").join(format!("{second}.lef"))).unwrap();

    let (status, _, stderr) = outcome(&mut ferry_command(&["build", "--out", out, first, second]));
    assert_eq!(status, 1, "{stderr}");
    assert!(stderr.contains("1 of 2 cells were written before this failure"), "{stderr}");
    assert_eq!(views_of(&dir, first).len(), 3);

    // one cell alone needs no count
    let (status, _, stderr) = outcome(&mut ferry_command(&["build", "--out", out, second]));
    assert_eq!(status, 1, "{stderr}");
    assert!(stderr.contains(&format!("cell {second}")) && !stderr.contains("were written"), "{stderr}");
    assert!(scratch_files(&dir).is_empty(), "{:?}", scratch_files(&dir));
}

/// column.spice cannot be written, so none of the seven readout files is
/// left, an earlier pixel and level file included.
#[test]
fn failed_readout_write_leaves_none_of_its_files() {
    let dir = scratch("readout_blocked");
    let spice = dir.join("spice");
    fs::create_dir_all(spice.join("column.spice")).unwrap();
    for name in ["pixel.spice", "readout_levels.spice"] {
        fs::write(spice.join(name), "earlier\n").unwrap();
    }

    let (status, _, stderr) = outcome(&mut ferry_command(&["build", "--out", dir.to_str().unwrap(), "column"]));
    assert_eq!(status, 1, "{stderr}");
    assert!(stderr.contains("readout cells") && stderr.contains("column.spice"), "{stderr}");
    assert!(stderr.contains("0 of 6 cells were written"), "{stderr}");
    let entries = fs::read_dir(&spice).unwrap();
    let left: Vec<String> = entries.map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
    assert_eq!(left, ["column.spice"]);

    // after the whole matrix
    let (status, _, stderr) = outcome(&mut ferry_command(&["build", "--out", dir.to_str().unwrap()]));
    assert_eq!(status, 1, "{stderr}");
    let matrix = matrix_names().len();
    let wanted = format!("{matrix} of {} cells were written", matrix + readout::CELLS.len());
    assert!(stderr.contains(&wanted), "{stderr}");
    assert!(scratch_files(&dir).is_empty(), "{:?}", scratch_files(&dir));
}

// ----------------------------------------------------------------------------
// Sizing outputs
// ----------------------------------------------------------------------------

/// ferry size with --params and --json in `dir`, from the tables in `tables`.
fn size_into(dir: &Path, tables: &Path) -> (i32, String, String) {
    let mut command = ferry_command(&["size", "--tables"]);
    command.arg(tables).arg("--params").arg(dir.join("sizing.param")).arg("--json").arg(dir.join("predicted.json"));
    outcome(&mut command)
}

const REMOVED: &str = "removed, so that no earlier sizing is read as this run's";

fn committed_tables() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("data/gmid")
}

#[test]
fn size_outputs_are_renamed_into_place() {
    let dir = scratch("size_renamed");
    earlier_file(&dir.join("sizing.param"), &dir.join("kept.param"));
    earlier_file(&dir.join("predicted.json"), &dir.join("kept.json"));
    let (status, stdout, stderr) = size_into(&dir, &committed_tables());
    assert!(status == 0 || status == 1, "{stdout}{stderr}");
    for name in ["kept.param", "kept.json"] {
        assert_eq!(fs::read_to_string(dir.join(name)).unwrap(), "earlier\n", "{name}");
    }
    assert!(fs::read_to_string(dir.join("sizing.param")).unwrap().contains(".param"));
    assert!(fs::read_to_string(dir.join("predicted.json")).unwrap().trim_start().starts_with('{'));
    assert!(scratch_files(&dir).is_empty(), "{:?}", scratch_files(&dir));
}

#[test]
fn size_without_a_prediction_removes_earlier_outputs() {
    let dir = scratch("size_unpredicted");
    let empty = scratch("size_unpredicted_tables");
    for name in ["sizing.param", "predicted.json"] {
        fs::write(dir.join(name), "earlier\n").unwrap();
    }
    let (status, _, stderr) = size_into(&dir, &empty);
    assert_eq!(status, 2, "{stderr}");
    assert!(stderr.contains(REMOVED) && !stderr.contains("predicted to miss"), "{stderr}");
    assert!(!dir.join("sizing.param").exists() && !dir.join("predicted.json").exists());

    // nothing earlier, nothing said
    let (status, _, stderr) = size_into(&dir, &empty);
    assert_eq!(status, 2, "{stderr}");
    assert!(!stderr.contains("removed"), "{stderr}");
}

/// The JSON cannot be written, so the sizing written just before it goes
/// too.
#[test]
fn size_that_cannot_write_its_json_leaves_neither_file() {
    let dir = scratch("size_json_blocked");
    fs::create_dir_all(dir.join("predicted.json")).unwrap();
    let (status, _, stderr) = size_into(&dir, &committed_tables());
    assert_eq!(status, 2, "{stderr}");
    assert!(stderr.contains("predicted.json") && stderr.contains(REMOVED), "{stderr}");
    assert!(!dir.join("sizing.param").exists());
    assert!(dir.join("predicted.json").is_dir());
    assert!(scratch_files(&dir).is_empty(), "{:?}", scratch_files(&dir));
}

// ----------------------------------------------------------------------------
// gm/ID tables
// ----------------------------------------------------------------------------

/// One narrow low-Vt finger at tt_27, swept in ngspice over an earlier table.
#[test]
fn gmid_table_is_renamed_into_place() {
    let dir = scratch("gmid_renamed");
    let out = dir.join("tables");
    let table = table_path(&out, Flavour::LowVt, "tt_27");
    earlier_file(&table, &dir.join("kept.tsv"));
    let slice = ["--flavour", "nfet_01v8_lvt", "--corner", "tt_27", "--width", "0.42", "--length", "0.15"];
    let mut command = ferry_command(&[&["gmid"][..], &slice, &["--out"]].concat());
    command.arg(&out).current_dir(&dir).env("OMP_NUM_THREADS", "1");
    let (status, stdout, stderr) = outcome(&mut command);
    assert_eq!(status, 0, "{stdout}{stderr}");
    assert_eq!(fs::read_to_string(dir.join("kept.tsv")).unwrap(), "earlier\n");
    assert!(fs::read_to_string(&table).unwrap().contains("Generated by ferry gmid"));
    assert!(scratch_files(&out).is_empty(), "{:?}", scratch_files(&out));
}
