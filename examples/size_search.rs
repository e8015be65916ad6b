// ----------------------------------------------------------------------------
// size_search.rs : search of the column's sizing over a grid
// ----------------------------------------------------------------------------

//! Predicts every corner for each point of a grid around the committed
//! sizing and prints the points whose worst row misses least. Run with
//! `cargo run --release --example size_search`; it is not part of CI.

use std::path::Path;

use ferry_readout::gmid::CORNERS;
use ferry_readout::sizing::{chosen, margin, predict, row_figure, ColumnSizing, Corner, Device, ROWS};

fn main() {
    let folder = Path::new("data/gmid");
    let corners: Vec<Corner> = CORNERS.iter().map(|c| Corner::open(folder, c).expect("gm/ID tables")).collect();
    let base = chosen();
    let m7s = [
        Device { fingers: 1, finger_um: 1.0, l: 4.0 },
        Device { fingers: 2, finger_um: 1.0, l: 4.0 },
        Device { fingers: 1, finger_um: 1.0, l: 2.0 },
        Device { fingers: 2, finger_um: 1.0, l: 2.0 },
        Device { fingers: 3, finger_um: 1.0, l: 2.0 },
    ];

    let mut points = Vec::new();
    let mut refused = 0;
    for sf in [2, 3, 4, 6] {
        for m6 in [1, 2, 3, 4] {
            for ibias in [0.5e-6, 1.0e-6] {
                for m7 in m7s {
                    for cfd_add in [0.0, 0.5e-15, 1.5e-15, 2.5e-15] {
                        for cs in [0.5e-12, 1.0e-12, 1.5e-12] {
                            let sizing = ColumnSizing {
                                sf: Device { fingers: sf, finger_um: 1.0, l: 0.5 },
                                m6: Device { fingers: m6, finger_um: 1.0, l: 2.0 },
                                m7: Some(m7),
                                ibias,
                                cfd_add,
                                cs,
                                ..base.clone()
                            };
                            match worst(&corners, &sizing) {
                                Some(found) => points.push((found, sizing)),
                                None => refused += 1,
                            }
                        }
                    }
                }
            }
        }
    }

    // least-bad first
    points.sort_by(|a, b| b.0 .0.total_cmp(&a.0 .0));
    println!("{} points predicted, {refused} outside the tables", points.len());
    println!("{:>8}  {:<24} point", "margin", "worst row");
    for ((m, row), s) in points.iter().take(20) {
        let m7 = s.m7.map_or("none".to_string(), |d| format!("{}x{}", d.fingers, d.l));
        println!(
            "{:>7.1}%  {row:<24} sf {} m6 {} ibias {:.1} uA m7 {m7} cfd_add {:.1} fF cs {:.1} pF",
            m * 100.0,
            s.sf.fingers,
            s.m6.fingers,
            s.ibias * 1e6,
            s.cfd_add * 1e15,
            s.cs * 1e12
        );
    }
}

/// Worst margin of any row at any corner, with the row and corner.
fn worst(corners: &[Corner], sizing: &ColumnSizing) -> Option<(f64, String)> {
    let mut worst = (f64::INFINITY, String::new());
    for corner in corners {
        let p = predict(corner, sizing).ok()?;
        for (row, limit, below) in ROWS {
            let m = margin(limit, below, row_figure(row, &p));
            if m < worst.0 {
                worst = (m, format!("{row} at {}", corner.name));
            }
        }
    }
    Some(worst)
}
