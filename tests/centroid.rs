// ----------------------------------------------------------------------------
// centroid.rs : tests of the common-centroid check
// ----------------------------------------------------------------------------

mod common;

use common::*;
use ferry_readout::centroid::{check, TOLERANCE};
use ferry_readout::circuit::{Circuit, Device, Element, Mos, Site};
use ferry_readout::geometry::Nm;
use ferry_readout::models::Flavour;
use ferry_readout::primitives::pair::{MatchedPair, Pattern};
use ferry_readout::Error;

/// A cell whose devices are named by its sites, each with one finger per
/// site, plus one device `MX` that has no sites.
fn placed(sites: &[(&str, f64, f64)]) -> Circuit {
    let mut circuit = Circuit::new("placed", &["S", "B"]);
    let mut names: Vec<&str> = sites.iter().map(|s| s.0).collect();
    names.sort();
    names.dedup();
    names.push("MX");
    for name in names {
        let fingers = sites.iter().filter(|s| s.0 == name).count().max(1) as u32;
        circuit.devices.push(device(name, fingers));
    }
    circuit.sites = sites
        .iter()
        .map(|&(device, x, y)| Site {
            device: device.to_string(),
            x,
            y,
        })
        .collect();
    circuit
}

fn device(name: &str, fingers: u32) -> Device {
    Device {
        name: name.to_string(),
        element: Element::Mos(Mos {
            flavour: Flavour::Regular,
            finger_width: Nm(1000),
            length: Nm(500),
            fingers,
            drain_area: 0.0,
            source_area: 0.0,
            drain_perimeter: 0.0,
            source_perimeter: 0.0,
        }),
        nets: ["S", "S", "S", "B"].map(String::from).to_vec(),
    }
}

/// Sites of a row of two-finger units at the drawn pitch of 0.5 um gates,
/// one letter a unit.
fn row(units: &str) -> Vec<(String, f64, f64)> {
    let pitch = 790.0;
    let mut sites = Vec::new();
    for (unit, letter) in units.chars().enumerate() {
        for gate in [1 + 2 * unit, 2 + 2 * unit] {
            sites.push((format!("M{letter}"), 290.0 + gate as f64 * pitch + 250.0, 500.0));
        }
    }
    sites
}

fn placed_row(units: &str) -> Circuit {
    let sites = row(units);
    let sites: Vec<(&str, f64, f64)> = sites.iter().map(|(d, x, y)| (d.as_str(), *x, *y)).collect();
    placed(&sites)
}

fn garbled(circuit: &Circuit) -> String {
    match check(circuit) {
        Err(Error::Pattern(text)) => text,
        other => panic!("a garbled placement must be refused, got {other:?}"),
    }
}

// ----------------------------------------------------------------------------
// Drawn cells
// ----------------------------------------------------------------------------

#[test]
fn matrix_cells_are_common_centroid() {
    for cell in matched_cells() {
        let verdict = check(&cell.circuit()).unwrap();
        assert!(verdict.passed(), "{}: {:?}", verdict.cell, verdict.worst);
    }
}

#[test]
fn odd_units_are_refused_by_the_pair() {
    let kit = kit();
    for fingers in [2, 6, 10] {
        for pattern in Pattern::ALL {
            assert!(MatchedPair::new(&kit, Flavour::Regular, 1000, 500, fingers, pattern).is_err());
        }
    }
}

// ----------------------------------------------------------------------------
// Tolerance
// ----------------------------------------------------------------------------

#[test]
fn one_grid_step_passes_and_more_fails() {
    assert_eq!(TOLERANCE, 5.0);
    for axis in ['x', 'y'] {
        for (offset, passes) in [(5.0, true), (-5.0, true), (6.0, false), (-6.0, false)] {
            let (dx, dy) = if axis == 'x' { (offset, 0.0) } else { (0.0, offset) };
            let circuit = placed(&[
                ("MA", 0.0, 0.0),
                ("MA", 10.0, 10.0),
                ("MB", 5.0 + dx, 5.0 + dy),
                ("MB", 5.0 + dx, 5.0 + dy),
            ]);
            let verdict = check(&circuit).unwrap();
            assert_eq!(verdict.passed(), passes, "{axis} {offset}: {verdict:?}");
            assert_eq!(verdict.worst.axis, axis);
            assert_eq!(verdict.worst.nm, offset);
        }
    }
}

#[test]
fn devices_in_either_order_give_one_verdict() {
    let forward = placed(&[("MA", 0.0, 0.0), ("MA", 20.0, 0.0), ("MB", 16.0, 0.0), ("MB", 16.0, 0.0)]);
    let backward = placed(&[("MB", 16.0, 0.0), ("MB", 16.0, 0.0), ("MA", 20.0, 0.0), ("MA", 0.0, 0.0)]);
    for circuit in [&forward, &backward] {
        let verdict = check(circuit).unwrap();
        assert!(!verdict.passed());
        assert_eq!(verdict.worst.nm.abs(), 6.0);
    }
}

#[test]
fn worst_pair_is_found_in_either_order() {
    // MB lies 3 nm off in x and MC 7 nm off in y
    let sites = [("MA", 100.0, 100.0), ("MB", 103.0, 100.0), ("MC", 100.0, 107.0)];
    for order in [[0, 1, 2], [2, 1, 0], [1, 2, 0], [0, 2, 1]] {
        let circuit = placed(&order.map(|i| sites[i]));
        let verdict = check(&circuit).unwrap();
        assert!(!verdict.passed());
        assert_eq!((verdict.worst.axis, verdict.worst.nm.abs()), ('y', 7.0), "{order:?}");
    }
    let small = [("MA", 100.0, 100.0), ("MB", 107.0, 100.0), ("MC", 100.0, 103.0)];
    for order in [[0, 1, 2], [2, 1, 0]] {
        let verdict = check(&placed(&order.map(|i| small[i]))).unwrap();
        assert_eq!((verdict.worst.axis, verdict.worst.nm.abs()), ('x', 7.0), "{order:?}");
    }
}

// ----------------------------------------------------------------------------
// Patterns
// ----------------------------------------------------------------------------

#[test]
fn mirrored_patterns_pass() {
    for units in ["ABBA", "ABBAABBA", "ABABBABA", "BAAB", "BBABB", "ABCCBA"] {
        let verdict = check(&placed_row(units)).unwrap();
        assert!(verdict.passed(), "{units}: {verdict:?}");
    }
}

#[test]
fn patterns_that_need_an_even_count_fail_on_an_odd_one() {
    // three units each of A and B, which ABBA and its mirror cannot place
    for units in ["ABBAAB", "ABBABA", "AB", "ABAB"] {
        let verdict = check(&placed_row(units)).unwrap();
        assert!(!verdict.passed(), "{units}: {verdict:?}");
    }
}

// ----------------------------------------------------------------------------
// Garbled placements
// ----------------------------------------------------------------------------

#[test]
fn garbled_placements_are_refused() {
    let mut unknown = placed(&[("MA", 0.0, 0.0), ("MB", 0.0, 0.0)]);
    unknown.sites[1].device = "MQ".to_string();
    assert!(garbled(&unknown).contains("MQ"));

    let mut short = placed(&[("MA", 0.0, 0.0), ("MB", 0.0, 0.0)]);
    short.devices[0] = device("MA", 2);
    assert!(garbled(&short).contains("2 fingers and 1 sites"));

    let mut nan = placed(&[("MA", 0.0, 0.0), ("MB", 0.0, 0.0)]);
    nan.sites[0].x = f64::NAN;
    assert!(garbled(&nan).contains("not a number"));

    assert!(garbled(&placed(&[("MA", 0.0, 0.0), ("MA", 2.0, 0.0)])).contains("two or more"));
    assert!(garbled(&placed(&[])).contains("two or more"));
}

#[test]
fn centroid_command_checks_the_matrix_and_refuses_plain_cells() {
    let run = ferry(&["centroid"]);
    assert!(run.ok, "{}", run.stderr);
    assert!(run.stdout.contains("centroids of 5 cells within 5 nm"), "{}", run.stdout);
    let run = ferry(&["centroid", "nfet_w1000_l500_nf2"]);
    assert!(!run.ok && run.stderr.contains("two or more"), "{}", run.stderr);
    let run = ferry(&["centroid", "nfet_pair_abba_w1000_l500_nf6"]);
    assert!(!run.ok && run.stderr.contains("steps of 4"), "{}", run.stderr);
}
