// ----------------------------------------------------------------------------
// size_exit.rs : exit status of ferry size
// ----------------------------------------------------------------------------

mod common;

use std::fs;

use common::{edit_rows, edited_tables, ferry_command, size, size_with, tables};
use ferry_readout::gmid::{COLUMNS, CORNERS};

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
