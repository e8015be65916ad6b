// ----------------------------------------------------------------------------
// sizing_finite.rs : worst-corner picks and non-finite figures
// ----------------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;
use std::path::PathBuf;

use common::{edit_rows, edited_tables, share_point_at, size_with, tables};
use ferry_readout::gmid::{COLUMNS, CORNERS};
use ferry_readout::sizing::{
    chosen, margin, predict, predictions_json, refuse_non_finite, row_figure, row_margins, share_choice,
    worst_corners, Corner, Prediction, SharePoint, ROWS,
};

/// The tt_27 prediction of the committed sizing, relabelled as each corner.
fn relabelled(corners: &[&str]) -> BTreeMap<String, Prediction> {
    let p = predict(&Corner::open(tables(), "tt_27").unwrap(), &chosen()).unwrap();
    corners
        .iter()
        .map(|name| (name.to_string(), Prediction { corner: name.to_string(), ..p.clone() }))
        .collect()
}

/// Sets the quantity behind a row so that the row's figure changes.
fn set_row(p: &mut Prediction, row: &str, value: f64) {
    match row {
        "integrated_noise" => p.noise = value,
        "bandwidth" => p.dark_ss.bandwidth = value,
        "conversion_gain" => p.conversion_gain = value,
        "output_swing" => p.swing = value,
        "nonlinearity" => p.nonlinearity = value,
        "supply_current" => p.supply = value,
        _ => panic!("no row {row}"),
    }
}

fn row_value(p: &Prediction, row: &str) -> f64 {
    match row {
        "integrated_noise" => p.noise,
        "bandwidth" => p.dark_ss.bandwidth,
        "conversion_gain" => p.conversion_gain,
        "output_swing" => p.swing,
        "nonlinearity" => p.nonlinearity,
        "supply_current" => p.supply,
        _ => panic!("no row {row}"),
    }
}

/// Predictions where `worse` is 10 % worse than `better` on `row`.
fn unequal(row: &str, better: &str, worse: &str) -> BTreeMap<String, Prediction> {
    let mut all = relabelled(&[better, worse]);
    let (_, _, below) = ROWS.iter().find(|r| r.0 == row).copied().unwrap();
    let value = row_value(&all[better], row);
    let factor = if below { 1.1 } else { 0.9 };
    set_row(all.get_mut(worse).unwrap(), row, value * factor);
    all
}

fn assert_names(err: &str, row: &str, corner: &str) {
    assert!(err.contains(row) && err.contains(corner), "{row} at {corner}: {err}");
    assert!(err.contains("not a finite number"), "{err}");
}

// ----------------------------------------------------------------------------
// Worst corners
// ----------------------------------------------------------------------------

/// Finite figures at all 15 corners are judged, one worst corner a row.
#[test]
fn finite_figures_are_judged() {
    let all = relabelled(&CORNERS);
    assert_eq!(row_margins(&all).unwrap().len(), ROWS.len());
    assert_eq!(worst_corners(&all).unwrap().len(), ROWS.len());
}

/// The worse corner is picked whether it sorts first or last.
#[test]
fn worse_corner_is_picked_in_either_order() {
    for (row, limit, below) in ROWS {
        for (better, worse) in [("ff_27", "tt_27"), ("tt_27", "ff_27")] {
            let all = unequal(row, better, worse);
            assert_ne!(row_figure(row, &all[better]), row_figure(row, &all[worse]), "{row}");

            let margins = row_margins(&all).unwrap();
            let (_, corner, figure, least) = margins.iter().find(|m| m.0 == row).unwrap();
            assert_eq!(corner, worse, "row_margins, {row} worse at {worse}");
            assert_eq!(*figure, row_figure(row, &all[worse]), "{row}");
            assert_eq!(*least, margin(limit, below, *figure), "{row}");

            let picked = worst_corners(&all).unwrap();
            let (_, corner, _) = picked.iter().find(|w| w.0 == row).unwrap();
            assert_eq!(corner, worse, "worst_corners, {row} worse at {worse}");
        }
    }
}

/// A NaN or infinity at the first, a middle or the last corner is refused
/// by every pick, with the row and the corner named.
#[test]
fn non_finite_figure_is_refused_at_any_corner() {
    let corners = ["ff_27", "ss_85", "tt_27"];
    for (row, _, _) in ROWS {
        for spoilt in corners {
            for value in [f64::NAN, f64::INFINITY, f64::NEG_INFINITY] {
                let mut all = relabelled(&corners);
                set_row(all.get_mut(spoilt).unwrap(), row, value);
                assert_names(&row_margins(&all).unwrap_err().to_string(), row, spoilt);
                assert_names(&worst_corners(&all).unwrap_err().to_string(), row, spoilt);
                assert_names(&refuse_non_finite(&all[spoilt]).unwrap_err().to_string(), row, spoilt);
            }
        }
    }
}

/// A NaN inside an operating point is refused with the figure's name.
#[test]
fn non_finite_operating_point_is_refused() {
    let mut p = relabelled(&["ss_85"]).remove("ss_85").unwrap();
    assert!(refuse_non_finite(&p).is_ok());
    p.dark.sf.gm = f64::NAN;
    assert_names(&refuse_non_finite(&p).unwrap_err().to_string(), "dark sf gm", "ss_85");

    let mut p = relabelled(&["ss_85"]).remove("ss_85").unwrap();
    p.full_ss.cfd = f64::INFINITY;
    assert_names(&refuse_non_finite(&p).unwrap_err().to_string(), "full cfd", "ss_85");
}

#[test]
fn predictions_json_refuses_non_finite_figures() {
    let mut all = relabelled(&["ss_85", "tt_27"]);
    assert!(predictions_json(&all).unwrap().contains("\"compare_at\""));
    all.get_mut("ss_85").unwrap().dark_ss.gain = f64::NAN;
    assert_names(&predictions_json(&all).unwrap_err().to_string(), "a_dark", "ss_85");

    let mut all = relabelled(&["ss_85", "tt_27"]);
    all.get_mut("tt_27").unwrap().supply_sigma = f64::NAN;
    assert!(predictions_json(&all).is_err());

    let all = relabelled(&["ss_85"]);
    let err = predictions_json(&all).unwrap_err().to_string();
    assert!(err.contains("tt_27"), "{err}");
}

// ----------------------------------------------------------------------------
// Share of M7
// ----------------------------------------------------------------------------

/// A point whose every row has its worst corner at ss_85.
fn point(share: f64, margin: f64) -> SharePoint {
    share_point_at("ss_85", share, |_| margin)
}

#[test]
fn share_choice_refuses_a_nan_share_first_or_last() {
    for value in [f64::NAN, f64::INFINITY] {
        for points in [vec![point(value, 1.0), point(0.6, 1.0)], vec![point(0.6, 1.0), point(value, 1.0)]] {
            assert_names(&share_choice(&points).unwrap_err().to_string(), "share of M7", "tt_27");
        }
    }
}

#[test]
fn share_choice_refuses_a_nan_margin_first_or_last() {
    for points in [vec![point(0.4, f64::NAN), point(0.6, 1.0)], vec![point(0.6, 1.0), point(0.4, f64::NAN)]] {
        assert_names(&share_choice(&points).unwrap_err().to_string(), "integrated_noise", "ss_85");
    }
}

#[test]
fn share_choice_takes_the_larger_share_in_either_order() {
    for points in [vec![point(0.4, 1.0), point(0.6, 1.0)], vec![point(0.6, 1.0), point(0.4, 1.0)]] {
        assert_eq!(share_choice(&points).unwrap().unwrap().share, 0.6);
    }
}

// ----------------------------------------------------------------------------
// ferry size on gm/ID 0
// ----------------------------------------------------------------------------

/// A copy of the committed tables with gm/ID set to 0 on every row of the
/// low-Vt tables of the given corners.
fn zero_gm_id(name: &str, corners: &[&str]) -> PathBuf {
    let gm_id = COLUMNS.iter().position(|c| *c == "gm_id").unwrap();
    let spoilt: Vec<String> = corners.iter().map(|c| format!("nfet_01v8_lvt_{c}.tsv")).collect();
    edited_tables(name, |file, text| {
        if spoilt.iter().any(|s| s == file) {
            edit_rows(text, |words| words[gm_id] = "0".to_string())
        } else {
            text.to_string()
        }
    })
}

/// With gm/ID 0 the follower has no gain, so the transfer curve and its
/// nonlinearity have no finite figure: that is no prediction, never a
/// printed NaN or a pass.
#[test]
fn zero_gm_id_at_one_corner_gives_no_prediction() {
    let folder = zero_gm_id("sizing_finite_one_corner", &["ss_85"]);
    let (status, stdout, stderr) = size_with(&folder);
    assert_eq!(status, 2, "{stdout}{stderr}");
    assert!(stderr.contains("nonlinearity at ss_85") && stderr.contains("not a finite number"), "{stderr}");
    assert!(!stderr.contains("predicted to miss"), "{stderr}");
    for word in ["NaN", "inf"] {
        assert!(!stdout.contains(word), "{word} printed:\n{stdout}");
    }
}

#[test]
fn zero_gm_id_at_every_corner_gives_no_prediction() {
    let corners = CORNERS;
    let folder = zero_gm_id("sizing_finite_every_corner", &corners);
    let (status, stdout, stderr) = size_with(&folder);
    assert_eq!(status, 2, "{stdout}{stderr}");
    assert!(stderr.contains("nonlinearity at ff_27"), "{stderr}");
    assert!(!stdout.contains("NaN"), "{stdout}");
}
