// ----------------------------------------------------------------------------
// mod.rs : kit copies, scratch folders, tables and the ferry command
// ----------------------------------------------------------------------------

#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub use ferry_readout::kit::{FET_MODELS, LAYER_PROPERTIES};
use ferry_readout::kit::Kit;
use ferry_readout::sizing::{chosen, SharePoint, ROWS};
use ferry_readout::{matrix, Primitive};

pub fn kit() -> Kit {
    Kit::from_env().expect("PDK_ROOT must name a folder holding sky130A")
}

/// Cells of the matrix that have matched devices, the pairs and mirrors.
pub fn matched_cells() -> Vec<Box<dyn Primitive>> {
    let mut cells = matrix::cells(&kit()).unwrap();
    cells.retain(|cell| !cell.circuit().sites.is_empty());
    assert_eq!(cells.len(), 5, "two pairs and three mirrors");
    cells
}

/// The kit's own folder, $PDK_ROOT/$PDK.
pub fn kit_folder() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let name = std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string());
    Path::new(&root).join(&name)
}

pub fn kit_name() -> String {
    std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string())
}

/// An empty folder of its own for one test.
pub fn scratch(name: &str) -> PathBuf {
    let dir = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&dir);
    fs::create_dir_all(&dir).unwrap();
    dir
}

/// A PDK_ROOT holding the kit's layer properties and transistor models under
/// the name nokit, each passed through its edit.
pub fn nokit(
    folder: &str,
    edit_properties: impl Fn(&str) -> String,
    edit_models: impl Fn(&str) -> String,
) -> PathBuf {
    let root = scratch(folder);
    let source = kit_folder();
    let target = root.join("nokit");

    let properties = source.join(LAYER_PROPERTIES).join(format!("{}.lyp", kit_name()));
    let text = fs::read_to_string(&properties).unwrap();
    fs::create_dir_all(target.join(LAYER_PROPERTIES)).unwrap();
    fs::write(target.join(LAYER_PROPERTIES).join("nokit.lyp"), edit_properties(&text)).unwrap();

    let text = fs::read_to_string(source.join(FET_MODELS)).unwrap();
    let models = target.join(FET_MODELS);
    fs::create_dir_all(models.parent().unwrap()).unwrap();
    fs::write(models, edit_models(&text)).unwrap();
    root
}

/// Text with its one occurrence of `from` replaced; a pattern that is absent
/// or repeated stops the test, so no edit is silently lost.
pub fn replace_once(text: &str, from: &str, to: &str) -> String {
    assert_eq!(text.matches(from).count(), 1, "{from:?} must occur exactly once");
    text.replacen(from, to, 1)
}

pub fn unchanged(text: &str) -> String {
    text.to_string()
}

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------

pub struct Run {
    pub ok: bool,
    pub stdout: String,
    pub stderr: String,
}

pub fn execute(command: &mut Command) -> Run {
    let output: Output = command.output().unwrap();
    Run {
        ok: output.status.success(),
        stdout: String::from_utf8_lossy(&output.stdout).to_string(),
        stderr: String::from_utf8_lossy(&output.stderr).to_string(),
    }
}

pub fn ferry_command(args: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_ferry"));
    command.args(args);
    command
}

pub fn ferry(args: &[&str]) -> Run {
    execute(&mut ferry_command(args))
}

/// The ferry command with the nokit copy under `root` as its kit.
pub fn ferry_nokit(root: &Path, args: &[&str]) -> Run {
    execute(ferry_command(args).env("PDK_ROOT", root).env("PDK", "nokit"))
}

/// Every view of a cell that exists under `out`.
pub fn views_of(out: &Path, cell: &str) -> Vec<PathBuf> {
    [("spice", "spice"), ("gds", "gds"), ("lef", "lef")]
        .iter()
        .map(|(folder, ending)| out.join(folder).join(format!("{cell}.{ending}")))
        .filter(|path| path.exists())
        .collect()
}

// ----------------------------------------------------------------------------
// Scratch names and edited tables
// ----------------------------------------------------------------------------

/// Files under `folder` left with a scratch name.
pub fn scratch_files(folder: &Path) -> Vec<PathBuf> {
    let mut found = Vec::new();
    for entry in fs::read_dir(folder).unwrap() {
        let path = entry.unwrap().path();
        if path.is_dir() {
            found.extend(scratch_files(&path));
        } else if path.to_string_lossy().ends_with(".partial") {
            found.push(path);
        }
    }
    found
}

/// The committed gm/ID tables.
pub fn tables() -> &'static Path {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/data/gmid"))
}

/// A copy of the committed tables, each passed through its edit by name.
pub fn edited_tables(name: &str, edit: impl Fn(&str, &str) -> String) -> PathBuf {
    let folder = scratch(name);
    for entry in fs::read_dir(tables()).unwrap() {
        let path = entry.unwrap().path();
        let file = path.file_name().unwrap().to_str().unwrap().to_string();
        let text = fs::read_to_string(&path).unwrap();
        fs::write(folder.join(&file), edit(&file, &text)).unwrap();
    }
    folder
}

/// Table text with `change` applied to the data rows, the words of each
/// row given in the order of COLUMNS.
pub fn edit_rows(text: &str, change: impl Fn(&mut Vec<String>)) -> String {
    let mut header_seen = false;
    let mut lines = Vec::new();
    for line in text.lines() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') || !header_seen {
            header_seen |= !trimmed.is_empty() && !trimmed.starts_with('#');
            lines.push(line.to_string());
            continue;
        }
        let mut words: Vec<String> = trimmed.split_whitespace().map(str::to_string).collect();
        change(&mut words);
        lines.push(words.join(" "));
    }
    lines.join("\n") + "\n"
}

/// Exit status, standard output and standard error of one run.
pub fn outcome(command: &mut Command) -> (i32, String, String) {
    let output = command.output().unwrap();
    let status = output.status.code().expect("ferry ended by a signal");
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    (status, stdout, stderr)
}

/// Exit status, standard output and standard error of one ferry size run.
pub fn size(args: &[&str]) -> (i32, String, String) {
    outcome(&mut ferry_command(&[&["size"][..], args].concat()))
}

/// ferry size on the tables in `folder`.
pub fn size_with(folder: &Path) -> (i32, String, String) {
    size(&["--tables", folder.to_str().unwrap()])
}

// ----------------------------------------------------------------------------
// Share of M7
// ----------------------------------------------------------------------------

/// A point of the share sweep of the committed sizing, every row's worst
/// corner at `corner` with the margin that `margin_of` gives it.
pub fn share_point_at(corner: &str, share: f64, margin_of: impl Fn(&str) -> f64) -> SharePoint {
    let sizing = chosen();
    SharePoint {
        m7: sizing.m7,
        m7_flavour: sizing.m7_flavour,
        m6: sizing.m6,
        share,
        margins: ROWS.iter().map(|(row, _, _)| (*row, corner.to_string(), 0.0, margin_of(row))).collect(),
        bandwidth_no_m7: None,
        bandwidth_loss: 0.5,
    }
}
