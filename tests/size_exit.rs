// ----------------------------------------------------------------------------
// size_exit.rs : exit status of ferry size
// ----------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::{Path, PathBuf};

use common::{ferry_command, scratch};
use ferry_readout::gmid::{COLUMNS, CORNERS};

fn tables() -> &'static Path {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/data/gmid"))
}

/// Exit status, standard output and standard error of one run.
fn size(args: &[&str]) -> (i32, String, String) {
    let output = ferry_command(&[&["size"][..], args].concat()).output().unwrap();
    let status = output.status.code().expect("ferry size ended by a signal");
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    (status, stdout, stderr)
}

fn size_with(folder: &Path) -> (i32, String, String) {
    size(&["--tables", folder.to_str().unwrap()])
}

/// A copy of the committed tables, each passed through its edit by name.
fn edited_tables(name: &str, edit: impl Fn(&str, &str) -> String) -> PathBuf {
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
fn edit_rows(text: &str, change: impl Fn(&mut Vec<String>)) -> String {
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

fn column(name: &str) -> usize {
    COLUMNS.iter().position(|c| *c == name).unwrap()
}

// ----------------------------------------------------------------------------
// Predicted met
// ----------------------------------------------------------------------------

#[test]
#[ignore = "listed miss: the committed sizing is predicted to miss the nonlinearity through the photodiode's transfer lag"]
fn committed_sizing_meets_every_row() {
    let (status, stdout, stderr) = size_with(tables());
    assert_eq!(status, 0, "{stdout}{stderr}");
    assert!(!stdout.contains("misses") && stderr.is_empty(), "{stdout}{stderr}");
}

// ----------------------------------------------------------------------------
// Predicted to miss
// ----------------------------------------------------------------------------

#[test]
fn scaled_noise_misses_the_noise_row() {
    let noise = [column("sid_1k_w"), column("sid_1m_w")];
    let folder = edited_tables("size_exit_noise", |file, text| {
        if !file.starts_with("nfet_01v8_lvt_") {
            return text.to_string();
        }
        edit_rows(text, |words| {
            for &index in &noise {
                let value: f64 = words[index].parse().unwrap();
                words[index] = format!("{:e}", value * 100.0);
            }
        })
    });
    let (status, stdout, stderr) = size_with(&folder);
    assert_eq!(status, 1, "{stdout}{stderr}");

    // the noise row at every corner, and named once in the last line
    for corner in CORNERS {
        let named = stdout
            .lines()
            .any(|line| line.starts_with("integrated_noise") && line.contains("misses at") && line.contains(corner));
        assert!(named, "integrated_noise at {corner} is not listed:\n{stdout}");
    }
    let last = stderr.lines().last().unwrap_or_default();
    assert!(last.starts_with("ferry: predicted to miss ") && last.contains("integrated_noise"), "{stderr}");
    assert_eq!(stderr.matches("predicted to miss").count(), 1, "{stderr}");
    assert!(stderr.ends_with('\n'), "{stderr:?}");
}

// ----------------------------------------------------------------------------
// No prediction
// ----------------------------------------------------------------------------

#[test]
fn missing_table_gives_no_prediction() {
    let folder = edited_tables("size_exit_missing", |_, text| text.to_string());
    fs::remove_file(folder.join("nfet_03v3_nvt_ss_85.tsv")).unwrap();
    let (status, stdout, stderr) = size_with(&folder);
    assert_eq!(status, 2, "{stdout}{stderr}");
    assert!(stderr.contains("nfet_03v3_nvt_ss_85"), "{stderr}");
    assert!(!stderr.contains("predicted to miss"), "{stderr}");
}

/// gm/ID is NaN at one grid point of the low-Vt table at tt_27. The point
/// (w 1 um, l 0.15 um, vds 1.1 V, vsb 1.2 V, vgs 0.7 V) is one corner of the
/// cell that holds the follower's dark operating point, so a reader that
/// lets the NaN through still carries it into the follower's figures.
#[test]
fn nan_in_a_table_gives_no_prediction() {
    let spoilt = ["1", "0.15", "1.1", "1.2", "0.7"].map(|word| word.parse::<f64>().unwrap());
    let gm_id = column("gm_id");
    let folder = edited_tables("size_exit_nan", |file, text| {
        if file != "nfet_01v8_lvt_tt_27.tsv" {
            return text.to_string();
        }
        edit_rows(text, |words| {
            let at: Vec<f64> = words[..5].iter().map(|word| word.parse().unwrap()).collect();
            if at == spoilt {
                words[gm_id] = "NaN".to_string();
            }
        })
    });
    let edited = fs::read_to_string(folder.join("nfet_01v8_lvt_tt_27.tsv")).unwrap();
    assert_eq!(edited.matches("NaN").count(), 1);

    let (status, stdout, stderr) = size_with(&folder);
    assert_eq!(status, 2, "{stdout}{stderr}");
    assert!(stderr.contains("tt_27"), "{stderr}");
    assert!(!stderr.contains("predicted to miss"), "{stderr}");
}

#[test]
fn usage_errors_give_status_two() {
    for args in [&["--fast"][..], &["--tables"][..], &["--json", ""][..]] {
        let (status, _, stderr) = size(args);
        assert_eq!(status, 2, "{args:?}: {stderr}");
        assert!(stderr.contains("usage"), "{args:?}: {stderr}");
    }
}

/// Other commands keep status 1 for every failure.
#[test]
fn other_commands_keep_status_one() {
    for args in [&["build", "--fast"][..], &["draw"][..], &[][..]] {
        let output = ferry_command(args).output().unwrap();
        assert_eq!(output.status.code(), Some(1), "{args:?}");
    }
}
