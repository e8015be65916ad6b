// ----------------------------------------------------------------------------
// mod.rs : kit copies, scratch folders and the ferry command
// ----------------------------------------------------------------------------

#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub use ferry_readout::kit::{FET_MODELS, LAYER_PROPERTIES};
use ferry_readout::kit::Kit;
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
