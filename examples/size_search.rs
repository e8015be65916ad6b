// ----------------------------------------------------------------------------
// size_search.rs : search of the column's sizing over a grid
// ----------------------------------------------------------------------------

//! Predicts every corner for each point of a grid around the committed
//! sizing and prints the points whose worst row misses least, first over
//! the rows that the share sweep holds and then with the nonlinearity. Run
//! with `cargo run --release --example size_search`; it is not part of CI.

use std::path::Path;

use ferry_readout::gmid::CORNERS;
use ferry_readout::models::Flavour;
use ferry_readout::sizing::{chosen, m7_label, margin, predict, row_figure, ColumnSizing, Corner, Device, ROWS, SHARE_MARGINS};

fn main() {
    let folder = Path::new("data/gmid");
    let corners: Vec<Corner> = CORNERS.iter().map(|c| Corner::open(folder, c).expect("gm/ID tables")).collect();
    let base = chosen();
    let finger = |fingers: u32, l: f64| Device { fingers, finger_um: 1.0, l };

    // M7 in both flavours up to the longest binned length, M6 as units of
    // the bias mirror, the added FD capacitance up to where the conversion
    // gain loses its margin, and CS
    let m7s = [
        (Flavour::LowVt, None),
        (Flavour::Regular, Some(finger(1, 8.0))),
        (Flavour::Regular, Some(finger(1, 4.0))),
        (Flavour::Regular, Some(finger(1, 2.0))),
        (Flavour::LowVt, Some(finger(1, 6.0))),
        (Flavour::LowVt, Some(finger(1, 4.0))),
        (Flavour::LowVt, Some(finger(1, 2.0))),
    ];
    let mut grid = Vec::new();
    for sf_flavour in [Flavour::LowVt, Flavour::Regular] {
        for sf_l in [0.15, 0.5] {
            for sf_fingers in [2, 3, 4] {
                for rs_fingers in [3, 6] {
                    for (m7_flavour, m7) in m7s {
                        for m6_l in [2.0, 8.0] {
                            for units in [2, 4, 6] {
                                for cfd_add in [0.0, 1.5e-15, 2.5e-15] {
                                    for cs in [0.25e-12, 0.5e-12] {
                                        grid.push(ColumnSizing {
                                            sf: finger(sf_fingers, sf_l),
                                            sf_flavour,
                                            rs: finger(rs_fingers, 0.15),
                                            m6: finger(units, m6_l),
                                            reference: finger(1, m6_l),
                                            m7,
                                            m7_flavour,
                                            cfd_add,
                                            cs,
                                            ..base.clone()
                                        });
                                    }
                                }
                            }
                        }
                    }
                }
            }
        }
    }
    // the grid is shared out over THREADS threads in interleaved slices
    let evaluated = grid.len();
    let results: Vec<Vec<(Option<Found>, ColumnSizing)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = (0..THREADS)
            .map(|slice| {
                let (grid, corners) = (&grid, &corners);
                scope.spawn(move || {
                    grid.iter().skip(slice).step_by(THREADS).map(|s| (worst(corners, s), s.clone())).collect()
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().expect("search thread")).collect()
    });
    let mut points = Vec::new();
    let mut refused = 0;
    for (found, sizing) in results.into_iter().flatten() {
        match found {
            Some(found) => points.push((found, sizing)),
            None => refused += 1,
        }
    }
    println!("{evaluated} points evaluated, {} predicted at every corner, {refused} outside the tables", points.len());

    points.sort_by(|a, b| b.0 .0 .0.total_cmp(&a.0 .0 .0));
    println!("\nleast-bad over the rows of the share sweep");
    print_points(&points, |found| &found.0);
    points.sort_by(|a, b| b.0 .1 .0.total_cmp(&a.0 .1 .0));
    println!("\nleast-bad over all six rows");
    print_points(&points, |found| &found.1);
}

type Found = ((f64, String), (f64, String));

const THREADS: usize = 6;

fn print_points(points: &[(Found, ColumnSizing)], pick: impl Fn(&Found) -> &(f64, String)) {
    println!("{:>8}  {:<32} point", "margin", "worst row");
    for (found, s) in points.iter().take(15) {
        let (m, row) = pick(found);
        println!(
            "{:>7.1}%  {row:<32} sf {:?} {}x{} rs {} m6 {}x{} m7 {} cfd_add {:.2} fF cs {:.2} pF",
            m * 100.0,
            s.sf_flavour,
            s.sf.fingers,
            s.sf.l,
            s.rs.fingers,
            s.m6.fingers,
            s.m6.l,
            m7_label(s),
            s.cfd_add * 1e15,
            s.cs * 1e12
        );
    }
}

/// Worst margin past SHARE_MARGINS over the share sweep's rows, and worst
/// margin of all six rows, each with its row and corner.
fn worst(corners: &[Corner], sizing: &ColumnSizing) -> Option<Found> {
    let mut held = (f64::INFINITY, String::new());
    let mut all = (f64::INFINITY, String::new());
    for corner in corners {
        let p = predict(corner, sizing).ok()?;
        for (row, limit, below) in ROWS {
            let m = margin(limit, below, row_figure(row, &p));
            if !m.is_finite() {
                return None;
            }
            if m < all.0 {
                all = (m, format!("{row} at {}", corner.name));
            }
            if let Some((_, needed)) = SHARE_MARGINS.iter().find(|(name, _)| *name == row) {
                if m - needed < held.0 {
                    held = (m - needed, format!("{row} at {}", corner.name));
                }
            }
        }
    }
    Some((held, all))
}
