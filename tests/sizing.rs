// ----------------------------------------------------------------------------
// sizing.rs : column sizing, its margins and its predictions
// ----------------------------------------------------------------------------

mod common;

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use common::{ferry, scratch, share_point_at};
use ferry_readout::gmid::CORNERS;
use ferry_readout::gmid::Table;
use ferry_readout::models::Flavour;
use ferry_readout::sizing::{
    chosen, filter_capacitance, filter_resistance, margin, photodiode_capacitance, predict, predict_all,
    predictions_json, row_margins, share_candidates, share_choice, share_holds, share_point, transfer_lag,
    transfer_nonlinearity, Corner, Prediction, ROWS, SHARE_MARGINS, T_TRANSFER,
};

fn tables() -> &'static Path {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/data/gmid"))
}

fn predictions() -> BTreeMap<String, Prediction> {
    predict_all(tables(), &chosen()).unwrap()
}

// ----------------------------------------------------------------------------
// Limits and margins
// ----------------------------------------------------------------------------

/// The typed rows equal the binding rows of the locked limits file.
#[test]
fn rows_follow_the_limits_file() {
    let text = fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/signoff/readout.limits.toml")).unwrap();
    for (row, limit, below) in ROWS {
        let start = text.find(&format!("name      = \"{row}\"")).unwrap_or_else(|| panic!("no row {row}"));
        let block = &text[start..start + text[start..].find("[[").unwrap_or(text.len() - start)];
        let key = if below { "max" } else { "min" };
        let line = block
            .lines()
            .find(|l| l.trim_start().starts_with(key))
            .unwrap_or_else(|| panic!("{row} has no {key}"));
        let value: f64 = line.split('=').nth(1).unwrap().trim().parse().unwrap();
        assert_eq!(value, limit, "{row}");
    }
}

#[test]
fn margin_is_signed_at_each_limit() {
    // a figure just past a maximum and just inside it
    assert!(margin(60.0, true, 60.06) < 0.0);
    assert!(margin(60.0, true, 59.94) > 0.0);
    // and past and inside a minimum
    assert!(margin(4.0, false, 3.996) < 0.0);
    assert!(margin(4.0, false, 4.004) > 0.0);
    assert!((margin(12.0, true, 9.0) - 0.25).abs() < 1e-12);
}

#[test]
fn worst_corner_is_found_in_either_order() {
    let all = predictions();
    for (row, corner, figure, m) in row_margins(&all).unwrap() {
        let (_, limit, below) = ROWS.iter().find(|r| r.0 == row).copied().unwrap();
        for (name, p) in &all {
            let other = margin(limit, below, ferry_readout::sizing::row_figure(row, p));
            assert!(other >= m, "{row}: {name} at {other} is worse than {corner} at {m} ({figure})");
        }
    }
    // the same worst corner from the corners taken in reverse order
    let reversed: BTreeMap<String, Prediction> = all.clone().into_iter().rev().collect();
    assert_eq!(row_margins(&all).unwrap(), row_margins(&reversed).unwrap());
}

// ----------------------------------------------------------------------------
// Predictions
// ----------------------------------------------------------------------------

#[test]
fn every_corner_is_predicted() {
    let all = predictions();
    assert_eq!(all.len(), CORNERS.len());
    for (name, p) in &all {
        assert!(p.dark.column > p.full.column, "{name}: the column falls with the signal");
        assert!(p.dark_ss.gain > 0.4 && p.dark_ss.gain < 1.0, "{name}: gain {}", p.dark_ss.gain);
        assert!(p.noise > 0.0 && p.noise.is_finite(), "{name}");
    }
}

/// The committed sampling windows cover what the sizing predicts each
/// needs at every corner.
#[test]
fn windows_cover_their_settling() {
    let sizing = chosen();
    for (name, p) in predictions() {
        assert!(sizing.t_shs >= p.shs_needed, "{name}: SHS {} s against {} s", sizing.t_shs, p.shs_needed);
        assert!(sizing.t_shr >= p.shr_needed, "{name}: SHR {} s against {} s", sizing.t_shr, p.shr_needed);
    }
}

/// The filter's resistor and capacitor follow the passives' hand
/// calculation (Passive primitives, tt_27 datasheet, section 3): a 0.35 um
/// segment of 10 um has a head of 717.56 Ohm and a body of 10 210.8 Ohm at
/// the body model's 30 C, and a 2 um MIM unit is 9.245 fF at tt.
#[test]
fn filter_parts_follow_the_passives_hand_calculation() {
    let one = filter_resistance(10.0);
    assert!((one - 10_928.4).abs() < 1.0, "{one}");
    assert!((filter_capacitance(2.0) - 9.245e-15).abs() < 1e-18);
}

/// The supply current's sigma against a hand calculation at tt_27: the
/// follower's threshold mismatch moves the column current by its
/// transconductance times the load's share of the conductance, and M6's and
/// the reference's by M6's transconductance times the source's share.
#[test]
fn supply_sigma_by_hand() {
    let corner = Corner::open(tables(), "tt_27").unwrap();
    let sizing = chosen();
    let p = predict(&corner, &sizing).unwrap();
    let (op, ss) = (&p.dark, &p.dark_ss);
    let area = |d: ferry_readout::sizing::Device| (d.width() * d.l).sqrt();
    let g = ss.g_load + ss.g_source;
    let g4 = op.sf.gm + op.sf.gmb + op.sf.gds;
    let sf = op.sf.gm * op.rs_conductance / (g4 + op.rs_conductance) * ss.g_load / g * 5.456e-3 / area(sizing.sf);
    let m6 = ss.g_source / g * op.m6.gm * 3.356e-3;
    let m7 = ss.g_source / g * op.m7.unwrap().gm * 5.456e-3 / area(sizing.m7.unwrap());
    let hand = (sf * sf + (m6 / area(sizing.m6)).powi(2) + (m6 / area(sizing.reference)).powi(2) + m7 * m7).sqrt();
    assert!((p.supply_sigma - hand).abs() < 1e-3 * hand, "{} against {hand}", p.supply_sigma);
}

#[test]
fn missing_table_fails() {
    let empty = scratch("sizing_no_tables");
    let err = predict_all(&empty, &chosen()).unwrap_err().to_string();
    assert!(err.contains("gm/ID table"), "{err}");
}

#[test]
fn garbled_table_fails() {
    let folder = scratch("sizing_garbled");
    for entry in fs::read_dir(tables()).unwrap() {
        let path = entry.unwrap().path();
        fs::copy(&path, folder.join(path.file_name().unwrap())).unwrap();
    }
    let target = folder.join("nfet_01v8_lvt_tt_27.tsv");
    let text = fs::read_to_string(&target).unwrap();
    fs::write(&target, text.replacen(" 0.5 ", " 0.5x ", 1)).unwrap();
    let err = predict_all(&folder, &chosen()).unwrap_err().to_string();
    assert!(err.contains("nfet_01v8_lvt_tt_27"), "{err}");
}

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------

#[test]
fn size_prints_every_row_at_every_corner() {
    let folder = scratch("sizing_command");
    let json = folder.join("predicted.json");
    let params = folder.join("sizing.param");
    let run = ferry(&[
        "size",
        "--tables",
        tables().to_str().unwrap(),
        "--json",
        json.to_str().unwrap(),
        "--params",
        params.to_str().unwrap(),
    ]);
    for corner in CORNERS {
        assert!(run.stdout.lines().any(|l| l.starts_with(corner)), "{corner} missing:\n{}", run.stdout);
    }
    for (row, _, _) in ROWS {
        assert!(run.stdout.contains(row), "{row} missing:\n{}", run.stdout);
    }
    // the sizing misses some rows, which the command reports as a failure
    let missed = row_margins(&predictions()).unwrap().iter().any(|r| r.3 < 0.0);
    assert_eq!(run.ok, !missed, "{}", run.stderr);
    assert_eq!(fs::read_to_string(&json).unwrap(), predictions_json(&predictions()).unwrap());
    assert!(fs::read_to_string(&params).unwrap().contains(".param sf_nf = 3"));
}

#[test]
fn size_refuses_bad_options() {
    let run = ferry(&["size", "--tables"]);
    assert!(!run.ok && run.stderr.contains("--tables needs a value"), "{}", run.stderr);
    let run = ferry(&["size", "--fast"]);
    assert!(!run.ok && run.stderr.contains("unknown option --fast"), "{}", run.stderr);
}

// ----------------------------------------------------------------------------
// Transfer curve
// ----------------------------------------------------------------------------

/// A straight transfer curve has no deviation.
#[test]
fn straight_transfer_has_no_deviation() {
    let nl = transfer_nonlinearity(25e-6, 25e-6, 0.75, 0.0, 2500.0);
    assert!(nl.abs() < 1e-12, "{nl}");
}

/// A lag of 3 % of twelve frames against the dark point, by a hand
/// least-squares fit of the points 0, 1 - 0.36, ..., 12 - 0.36: 2.2431 %.
#[test]
fn lag_deviation_by_hand() {
    let step = 2500.0;
    let cg = 25e-6;
    let swing = 12.0 * step * cg;
    let nl = transfer_nonlinearity(cg, cg, swing, 0.36 * step, step);
    assert!((nl * 100.0 - 2.2431).abs() < 1e-3, "{}", nl * 100.0);
}

/// A gain that rises by r over a finely sampled swing approaches the
/// continuous fit's (r - 1) / (6 (r + 1)).
#[test]
fn rising_gain_approaches_the_continuous_fit() {
    let r: f64 = 1.3;
    let nl = transfer_nonlinearity(20e-6, 20e-6 * r, 0.6, 0.0, 10.0);
    let continuous = (r - 1.0) / (6.0 * (r + 1.0));
    assert!((nl - continuous).abs() < 0.02 * continuous, "{nl} against {continuous}");
}

/// A curve with no swing or a garbled gain gives no finite figure, which
/// the row check then refuses.
#[test]
fn garbled_transfer_is_not_finite() {
    assert!(!transfer_nonlinearity(25e-6, 25e-6, 0.0, 0.0, 2500.0).is_finite());
    assert!(!transfer_nonlinearity(f64::NAN, 25e-6, 0.6, 0.0, 2500.0).is_finite());
}

/// The photodiode's lag at tt_27 against the closed form of weak
/// inversion: each extra time t2 over t1 that TX conducts raises the
/// photodiode by n Vt ln(t2 / t1), with n Vt = 1 / (gm / ID) of TX at the
/// barrier. A lit frame follows two transfers and two resets, the dark
/// point one transfer and two resets.
#[test]
fn transfer_lag_by_hand() {
    let corner = Corner::open(tables(), "tt_27").unwrap();
    let sizing = chosen();
    let p = predict(&corner, &sizing).unwrap();
    let table = Table::open(tables(), Flavour::Regular, "tt_27").unwrap();
    let barrier = p.barrier;
    let tx = table.at(sizing.tx.finger_um, sizing.tx.l, sizing.vrst - barrier, barrier, sizing.vtxh - barrier).unwrap();
    let n_vt = 1.0 / tx.gm_id;
    let (t, r) = (T_TRANSFER, sizing.t_pdr);
    let hand = photodiode_capacitance(&sizing, barrier) * n_vt
        * (((2.0 * t + 2.0 * r) / t).ln() + ((2.0 * t + 2.0 * r) / (t + 2.0 * r)).ln())
        / 1.602_176_634e-19;
    let lag = transfer_lag(&corner, &sizing).unwrap();
    assert!((lag - hand).abs() < 0.15 * hand, "{lag} against {hand}");
}

// ----------------------------------------------------------------------------
// Share of M7
// ----------------------------------------------------------------------------

/// A point holds at each row's margin and fails just under it.
#[test]
fn share_holds_at_each_margin() {
    for (row, needed) in SHARE_MARGINS {
        let at = share_point_at("tt_27", 0.5, |r| if r == row { needed } else { 1.0 });
        let under = share_point_at("tt_27", 0.5, |r| if r == row { needed - 1e-3 } else { 1.0 });
        assert!(share_holds(&at), "{row} at its margin");
        assert!(!share_holds(&under), "{row} under its margin");
    }
    // the nonlinearity is not held
    assert!(share_holds(&share_point_at("tt_27", 0.5, |r| if r == "nonlinearity" { -2.0 } else { 1.0 })));
}

/// The largest holding share is picked, whichever comes first, and a larger
/// share that does not hold is passed over.
#[test]
fn share_choice_takes_the_largest_holding_share() {
    let low = || share_point_at("tt_27", 0.4, |_| 1.0);
    let high = || share_point_at("tt_27", 0.6, |_| 1.0);
    let failing = || share_point_at("tt_27", 0.9, |r| if r == "supply_current" { -0.1 } else { 1.0 });
    for points in [vec![low(), high(), failing()], vec![failing(), high(), low()]] {
        assert_eq!(share_choice(&points).unwrap().unwrap().share, 0.6);
    }
    assert!(share_choice(&[failing()]).unwrap().is_none());
}

/// The committed M7 and M6 are the sweep's choice on the committed tables:
/// the committed point holds, and no candidate of a larger share does.
#[test]
fn committed_share_is_the_sweeps_choice() {
    let sizing = chosen();
    let committed = share_point(tables(), &sizing).unwrap();
    assert!(share_holds(&committed), "the committed point no longer holds its margins");
    for candidate in share_candidates(&sizing) {
        if candidate.m7 == sizing.m7 && candidate.m7_flavour == sizing.m7_flavour && candidate.m6 == sizing.m6 {
            continue;
        }
        if let Ok(point) = share_point(tables(), &candidate) {
            assert!(
                !(share_holds(&point) && point.share > committed.share),
                "a larger share holds: M7 {:?} {:?} with M6 {:?}, share {:.3}",
                candidate.m7_flavour,
                candidate.m7,
                candidate.m6,
                point.share
            );
        }
    }
}
