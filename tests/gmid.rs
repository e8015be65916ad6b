// ----------------------------------------------------------------------------
// gmid.rs : committed gm/ID tables, their generator and command line
// ----------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use common::{execute, ferry_command, kit_folder, scratch, Run};
use ferry_readout::gmid::sweep::{self, grid, sizes, vgs_values};
use ferry_readout::gmid::{flavour_name, table_path, Table, COLUMNS, CORNERS, NOT_AVAILABLE};
use ferry_readout::models::Flavour;

/// Largest size of the committed tables together, in bytes.
const TABLES_LIMIT: u64 = 20_000_000;

fn crate_folder() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn committed() -> PathBuf {
    crate_folder().join("data/gmid")
}

fn committed_table(flavour: Flavour, corner: &str) -> Table {
    Table::open(&committed(), flavour, corner)
        .unwrap_or_else(|e| panic!("{} at {corner}: {e}", flavour_name(flavour)))
}

/// Table rows as numbers, comments and header left out, with na as NaN.
fn rows(path: &Path) -> Vec<Vec<f64>> {
    let text = fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let number = |word: &str| if word == NOT_AVAILABLE { f64::NAN } else { word.parse().unwrap() };
    text.lines()
        .filter(|line| !line.starts_with('#') && !line.trim().is_empty())
        .skip(1)
        .map(|line| line.split_whitespace().map(number).collect())
        .collect()
}

/// The ferry command run in `folder`, so that its runs go to folder/build.
fn ferry_in(folder: &Path, args: &[&str]) -> Command {
    let mut command = ferry_command(args);
    command.current_dir(folder);
    command
}

// ----------------------------------------------------------------------------
// Committed tables
// ----------------------------------------------------------------------------

#[test]
fn every_committed_table_covers_its_grid() {
    let volts = |mv: &[i64]| mv.iter().map(|&v| v as f64 / 1000.0).collect::<Vec<f64>>();
    for flavour in Flavour::ALL {
        for corner in CORNERS {
            let table = committed_table(flavour, corner);
            let wanted: Vec<(f64, f64)> =
                sizes(flavour).iter().map(|&(w, l)| (w as f64 / 1000.0, l as f64 / 1000.0)).collect();
            let name = format!("{} at {corner}", flavour_name(flavour));
            assert_eq!(table.sizes(), wanted, "{name}");
            assert_eq!(table.vds_values(), volts(grid(flavour).vds), "{name}");
            assert_eq!(table.vsb_values(), volts(grid(flavour).vsb), "{name}");
            assert_eq!(table.vgs_values(), volts(&vgs_values(flavour)), "{name}");
            assert!(table.vgs_values().len() >= 27, "{name}");
        }
    }
}

/// Currents, gm/ID, gds/ID and capacitances are positive in every row. The
/// cells that read na lie where the kit's models are known to leave their
/// bounds: the noise in the native device's linear region, where its
/// channel thermal noise (tnoimod = 1) goes negative, and gmb/gm of the
/// low-Vt device nearly off at the top VSB. Each table's header counts them.
#[test]
fn committed_values_are_positive_where_the_model_allows() {
    let column = |name: &str| COLUMNS.iter().position(|&c| c == name).unwrap();
    let positive = ["id_w", "gm_id", "gds_id", "cgg_w", "cgs_w", "cgd_w"].map(column);
    let may_be_na = ["gmb_gm", "sid_1k_w", "sid_1m_w"].map(column);
    let mut total = 0;
    for flavour in Flavour::ALL {
        for corner in CORNERS {
            let path = table_path(&committed(), flavour, corner);
            let mut counts = [0; 3];
            for row in rows(&path) {
                let at = format!("{}: {:?}", path.display(), &row[..5]);
                for &i in &positive {
                    assert!(row[i] > 0.0, "{at}: {} of {}", COLUMNS[i], row[i]);
                }
                for (count, &i) in counts.iter_mut().zip(&may_be_na) {
                    if row[i].is_nan() {
                        *count += 1;
                        let known = match COLUMNS[i] {
                            "gmb_gm" => flavour == Flavour::LowVt && row[3] == 1.5 && row[4] <= 0.3,
                            _ => flavour == Flavour::Native && row[2] == 0.05,
                        };
                        assert!(known, "{at}: {} reads na", COLUMNS[i]);
                    } else {
                        let inside = if COLUMNS[i] == "gmb_gm" { row[i] >= 0.0 } else { row[i] > 0.0 };
                        assert!(inside, "{at}: {} of {}", COLUMNS[i], row[i]);
                    }
                }
                for (i, value) in row.iter().enumerate() {
                    assert!(value.is_finite() || may_be_na.contains(&i), "{at}: {} of {value}", COLUMNS[i]);
                }
            }

            let text = fs::read_to_string(&path).unwrap();
            for (count, &i) in counts.iter().zip(&may_be_na) {
                let note = format!("# {} reads na in {count} rows", COLUMNS[i]);
                assert_eq!(text.contains(&note), *count > 0, "{}: {note}", path.display());
            }
            total += counts.iter().sum::<usize>();
        }
    }
    println!("{total} cells read na");
}

/// A lookup at an na cell of a committed table is refused with the file and
/// the line, and a literal negative number put in its place fails the load.
#[test]
fn committed_na_cells_are_refused() {
    for (flavour, corner) in [(Flavour::LowVt, "ff_m40"), (Flavour::Native, "tt_27")] {
        let path = table_path(&committed(), flavour, corner);
        let text = fs::read_to_string(&path).unwrap();
        let (index, line) = text
            .lines()
            .enumerate()
            .find(|(_, line)| !line.starts_with('#') && line.split_whitespace().any(|word| word == NOT_AVAILABLE))
            .unwrap_or_else(|| panic!("{}: no na cell", path.display()));
        let number = index + 1;
        let at: Vec<f64> = line.split_whitespace().take(5).map(|word| word.parse().unwrap()).collect();

        let error = committed_table(flavour, corner).at(at[0], at[1], at[2], at[3], at[4]).unwrap_err().to_string();
        let wanted = format!("{}: line {number}: ", path.display());
        assert!(error.contains(&wanted) && error.contains("reads na"), "{error}");

        let negative = line.replacen(&format!(" {NOT_AVAILABLE}"), " -1e-30", 1);
        let edited = text.replacen(line, &negative, 1);
        let error = Table::parse(&edited, &path.display().to_string()).unwrap_err().to_string();
        assert!(error.contains(&wanted), "{error}");
    }
}

#[test]
fn committed_tables_say_how_they_were_made() {
    for flavour in Flavour::ALL {
        for corner in CORNERS {
            let path = table_path(&committed(), flavour, corner);
            let text = fs::read_to_string(&path).unwrap();
            let lines: Vec<&str> = text.lines().collect();
            let file = path.file_name().unwrap().to_string_lossy();
            let generated = format!(
                "# Generated by ferry gmid --flavour {} --corner {corner} from {} at {corner}",
                flavour_name(flavour),
                flavour.model()
            );
            assert!(lines[1].starts_with(&format!("# {file} : ")), "{file}: {}", lines[1]);
            assert!(lines[3].starts_with(&generated), "{file}: {}", lines[3]);

            // na counts, then the columns
            let header = lines.iter().position(|line| !line.starts_with('#')).unwrap();
            assert!(lines[4..header].iter().all(|line| line.contains(" reads na in ")), "{file}");
            assert_eq!(lines[header], COLUMNS.join(" "), "{file}");
        }
    }
}

#[test]
fn committed_tables_are_the_whole_set_and_small() {
    let mut names: Vec<String> = fs::read_dir(committed())
        .unwrap()
        .map(|entry| entry.unwrap().file_name().to_string_lossy().to_string())
        .collect();
    names.sort();
    let mut wanted: Vec<String> = Flavour::ALL
        .iter()
        .flat_map(|&f| CORNERS.iter().map(move |c| format!("{}_{c}.tsv", flavour_name(f))))
        .collect();
    wanted.sort();
    assert_eq!(names, wanted);

    let total: u64 = names.iter().map(|name| fs::metadata(committed().join(name)).unwrap().len()).sum();
    assert!(total < TABLES_LIMIT, "tables take {total} bytes");
}

/// Corner names, sections and temperatures as the specification lists them.
#[test]
fn corners_match_the_specification() {
    let path = crate_folder().join("signoff/readout.limits.toml");
    let text = fs::read_to_string(&path).unwrap();
    let value = |line: &str, key: &str| -> Option<String> {
        let (name, value) = line.split_once('=')?;
        (name.trim() == key).then(|| value.trim().trim_matches('"').to_string())
    };
    let mut listed: Vec<(String, String, i32)> = Vec::new();
    let mut lines = text.lines();
    while let Some(line) = lines.next() {
        if line.trim() != "[[corner]]" {
            continue;
        }
        let block: Vec<&str> = lines.by_ref().take_while(|l| !l.trim().is_empty()).collect();
        let field = |key: &str| {
            let found = block.iter().find_map(|l| value(l, key));
            found.unwrap_or_else(|| panic!("corner without {key}"))
        };
        listed.push((field("name"), field("process"), field("temp").parse().unwrap()));
    }
    assert_eq!(listed.len(), 15);
    let mut ours: Vec<(String, String, i32)> = CORNERS
        .iter()
        .map(|name| {
            let corner = sweep::corner(name).unwrap();
            (corner.name.to_string(), corner.section.to_string(), corner.temperature)
        })
        .collect();
    listed.sort();
    ours.sort();
    assert_eq!(listed, ours);
}

// ----------------------------------------------------------------------------
// Against a second simulation
// ----------------------------------------------------------------------------

/// Values that tests/cases/gmid/point.sp writes, by name.
fn point_values(folder: &Path) -> Vec<(String, f64)> {
    let deck = crate_folder().join("tests/cases/gmid/point.sp");
    fs::copy(&deck, folder.join("point.sp")).unwrap();
    fs::copy(crate_folder().join("tb/gmid/.spiceinit"), folder.join(".spiceinit")).unwrap();
    let library = kit_folder().join(sweep::LIBRARY);
    assert!(library.is_file(), "no kit library {}", library.display());
    fs::write(folder.join("kit.spice"), format!(".lib {} tt\n", library.display())).unwrap();

    let run = execute(Command::new("ngspice").args(["-b", "point.sp"]).current_dir(folder).env("OMP_NUM_THREADS", "1"));
    assert!(run.ok, "ngspice failed:\n{}\n{}", run.stdout, run.stderr);
    let log = format!("{}\n{}", run.stdout, run.stderr);
    assert!(!log.to_ascii_lowercase().contains("error"), "{log}");

    let text = fs::read_to_string(folder.join("point.txt")).unwrap();
    let lines: Vec<&str> = text.lines().filter(|line| !line.starts_with('#')).collect();
    assert_eq!(lines.last(), Some(&"end"), "{text}");
    lines[..lines.len() - 1]
        .iter()
        .map(|line| {
            let (name, value) = line.split_once(' ').unwrap_or_else(|| panic!("garbled line {line}"));
            (name.to_string(), value.trim().parse().unwrap_or_else(|_| panic!("garbled line {line}")))
        })
        .collect()
}

/// The lvt finger of 0.5 um at VGS 0.9 V, VDS 1.1 V, VSB 0 V, tt_27. The
/// deck takes ID at the drain terminal and gm as a central difference over
/// 10 mV, so it sees the gm of the whole device with its series resistance,
/// about 1.3 % below the model's intrinsic gm that the table holds.
#[test]
fn table_point_matches_a_plain_operating_point() {
    let folder = scratch("gmid_point");
    let values = point_values(&folder);
    let value = |name: &str| values.iter().find(|(n, _)| n == name).unwrap_or_else(|| panic!("no {name}")).1;

    let point = committed_table(Flavour::LowVt, "tt_27").at(1.0, 0.5, 1.1, 0.0, 0.9).unwrap();
    let id = value("id");
    let gm = (value("id_high") - value("id_low")) / 0.010;
    let checks = [
        ("id_w", point.id_w, id, 0.01),
        ("gm_id", point.gm_id, gm / id, 0.03),
        ("cgg_w", point.cgg_w, value("cgg"), 0.03),
        ("sid_1k_w", point.sid_1k_w, value("sid_1k"), 0.01),
        ("sid_1m_w", point.sid_1m_w, value("sid_1m"), 0.01),
    ];
    for (name, table, plain, tolerance) in checks {
        let error = (table - plain).abs() / plain.abs();
        assert!(error < tolerance, "{name}: table {table:e}, plain analysis {plain:e}");
    }
}

// ----------------------------------------------------------------------------
// Regenerated slice
// ----------------------------------------------------------------------------

/// Absolute floors under the 1 % tolerance, per column. ID below ngspice's
/// abstol of 1 pA is not held by its convergence test, so currents below it
/// and their shot-noise level (2 q x 1 pA) may move between machines. The
/// capacitance and voltage floors lie far below the overlap capacitance
/// and any threshold or saturation voltage.
const FLOORS: [(&str, f64); 11] = [
    ("id_w", 1e-12),
    ("gm_id", 0.0),
    ("gds_id", 0.0),
    ("gmb_gm", 0.0),
    ("cgg_w", 1e-18),
    ("cgs_w", 1e-18),
    ("cgd_w", 1e-18),
    ("vth_v", 1e-4),
    ("vdsat_v", 1e-4),
    ("sid_1k_w", 3.2e-31),
    ("sid_1m_w", 3.2e-31),
];

/// The narrow low-Vt finger of RS's length, 0.42 um by 0.15 um, at tt_27.
#[test]
fn regenerated_slice_matches_the_committed_table() {
    let folder = scratch("gmid_slice");
    let out = folder.join("tables");
    let args = [
        "gmid", "--flavour", "nfet_01v8_lvt", "--corner", "tt_27", "--width", "0.42", "--length", "0.15", "--out",
    ];
    let mut command = ferry_in(&folder, &args);
    command.arg(&out);
    let run = execute(&mut command);
    assert!(run.ok, "{}\n{}", run.stdout, run.stderr);

    let fresh = rows(&table_path(&out, Flavour::LowVt, "tt_27"));
    let committed: Vec<Vec<f64>> = rows(&table_path(&committed(), Flavour::LowVt, "tt_27"))
        .into_iter()
        .filter(|row| row[0] == 0.42 && row[1] == 0.15)
        .collect();
    assert_eq!(fresh.len(), 29 * 5 * 4);
    assert_eq!(fresh.len(), committed.len());
    for (new, old) in fresh.iter().zip(&committed) {
        assert_eq!(new[..5], old[..5], "grid point");
        for ((column, floor), (a, b)) in FLOORS.iter().zip(new[5..].iter().zip(&old[5..])) {
            assert_eq!(a.is_nan(), b.is_nan(), "{column} at {:?}: {a:e} regenerated, {b:e} committed", &old[..5]);
            if a.is_nan() {
                continue;
            }
            let tolerance = (0.01 * b.abs()).max(*floor);
            assert!((a - b).abs() <= tolerance, "{column} at {:?}: {a:e} regenerated, {b:e} committed", &old[..5]);
        }
    }
    let table = Table::load(&table_path(&out, Flavour::LowVt, "tt_27")).unwrap();
    assert_eq!(table.sizes(), &[(0.42, 0.15)]);
}

/// A width that the committed table does not hold is refused by name,
/// with the file and the widths that it holds.
#[test]
fn committed_table_refuses_a_width_not_swept() {
    let table = committed_table(Flavour::LowVt, "tt_27");
    let text = table.at(0.5, 0.15, 0.6, 0.0, 0.8).unwrap_err().to_string();
    for wanted in ["width 0.5 um", "nfet_01v8_lvt_tt_27.tsv", "(0.42, 0.55, 1 um)"] {
        assert!(text.contains(wanted), "{wanted} missing from: {text}");
    }
    let text = table.vgs_for_id_w(0.55, 0.5, 0.6, 0.0, 1e-6).unwrap_err().to_string();
    assert!(text.contains("length 0.5 um is not one of its lengths at width 0.55 um (0.15 um)"), "{text}");
    assert!(table.at(0.42, 0.15, 0.6, 0.0, 0.8).is_ok());
}

/// The committed low-Vt table with the top VGS step of its 0.55 um finger
/// taken out is ragged and refused.
#[test]
fn committed_table_with_a_ragged_width_is_refused() {
    let path = table_path(&committed(), Flavour::LowVt, "tt_27");
    let text = fs::read_to_string(&path).unwrap();
    let top_of_narrow = |line: &&str| line.starts_with("0.55 ") && line.split_whitespace().nth(4) == Some("1.6");
    let kept: Vec<&str> = text.lines().filter(|line| !top_of_narrow(line)).collect();
    assert!(kept.len() < text.lines().count());
    let error = Table::parse(&kept.join("\n"), "ragged_nfet_01v8_lvt_tt_27.tsv").unwrap_err().to_string();
    assert!(error.contains("the grid has no row at w 0.55 um, l 0.15 um, vds 0.05 V, vsb 0 V, vgs 1.6 V"), "{error}");
}

// ----------------------------------------------------------------------------
// Command-line failures
// ----------------------------------------------------------------------------

fn refused(args: &[&str], wanted: &[&str]) {
    let folder = scratch("gmid_refused");
    let run = execute(&mut ferry_in(&folder, args));
    assert!(!run.ok, "{args:?} must fail");
    for text in wanted {
        assert!(run.stderr.contains(text), "{args:?}: {text} missing from:\n{}", run.stderr);
    }
    assert!(!folder.join("build").exists() && !folder.join("data").exists(), "{args:?} ran");
}

#[test]
fn unknown_names_and_sizes_are_refused() {
    refused(&["gmid", "--flavour", "nfet_05v0"], &["unknown flavour nfet_05v0", "nfet_01v8_lvt"]);
    refused(&["gmid", "--corner", "tt_25"], &["unknown corner tt_25", "ss_m40"]);
    refused(&["gmid", "--flavour", "nfet_03v3_nvt", "--length", "0.15"], &["0.15 um is not swept for nfet_03v3_nvt"]);
    refused(&["gmid", "--flavour", "nfet_01v8", "--length", "0.3"], &["0.3 um is not swept for nfet_01v8"]);
    refused(&["gmid", "--length", "long"], &["length long is not a number"]);
    refused(&["gmid", "--width", "0.5"], &["width 0.5 um is not swept for nfet_01v8 (0.42, 0.55, 1 um)"]);
    refused(
        &["gmid", "--flavour", "nfet_01v8", "--width", "0.42", "--length", "8"],
        &["length 8 um is not swept at width 0.42 um for nfet_01v8 (0.5, 2, 4 um)"],
    );
    refused(&["gmid", "--width", "wide"], &["width wide is not a number"]);
    refused(&["gmid", "--width", "1", "--width", "1"], &["--width is given twice"]);
    refused(&["gmid", "-j", "0"], &["-j of 0"]);
    refused(&["gmid", "--corner", "tt_27", "--corner", "ss_27"], &["--corner is given twice"]);
    refused(&["gmid", "--out"], &["--out needs a value"]);
    refused(&["gmid", "--threads", "2"], &["unknown option --threads"]);
}

/// A slice run whose PATH holds only a folder of its own, with the given
/// script as ngspice there or with no ngspice at all.
fn run_with_ngspice(name: &str, script: Option<&str>) -> (Run, PathBuf) {
    let folder = scratch(name);
    let bin = folder.join("bin");
    fs::create_dir_all(&bin).unwrap();
    if let Some(script) = script {
        let path = bin.join("ngspice");
        fs::write(&path, format!("#!/bin/sh\n{script}\n")).unwrap();
        Command::new("chmod").arg("+x").arg(&path).status().unwrap();
    }
    let out = folder.join("tables");
    let args = ["gmid", "--flavour", "nfet_01v8_lvt", "--corner", "tt_27", "--width", "1", "--length", "0.5", "--out"];
    let mut command = ferry_in(&folder, &args);
    command.arg(&out).env("PATH", &bin);
    (execute(&mut command), out)
}

#[test]
fn failed_runs_name_their_sweep_and_write_no_table() {
    let row = "row 1000_500 0.1 0 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14";
    let unfinished = format!("echo '{row}' > rows.txt");
    let one_row = format!("echo '{row}' > rows.txt\necho end >> rows.txt");
    let garbled_width = one_row.replace("row 1000_500", "row 1000x500");
    let cases = [
        ("gmid_no_ngspice", None, "ngspice could not be started"),
        ("gmid_exit", Some("exit 3"), "ngspice ended with exit status: 3"),
        ("gmid_error_line", Some("echo 'Error: no such vector gm'\necho end > rows.txt"), "Error: no such vector gm"),
        ("gmid_no_rows", Some("exit 0"), "rows.txt"),
        ("gmid_unfinished", Some(unfinished.as_str()), "end line"),
        ("gmid_short_row", Some("echo 'row 1000_500 0.1 0 0 1 2 3' > rows.txt\necho end >> rows.txt"), "garbled"),
        ("gmid_garbled_width", Some(garbled_width.as_str()), "garbled"),
        ("gmid_missing_rows", Some(one_row.as_str()), "no row at w 1 um, l 0.5 um, vds 0.05 V, vsb 0 V, vgs 0.2 V"),
    ];
    for (name, script, wanted) in cases {
        let (run, out) = run_with_ngspice(name, script);
        assert!(!run.ok, "{name} must fail");
        for text in ["nfet_01v8_lvt at tt_27", wanted] {
            assert!(run.stderr.contains(text), "{name}: {text} missing from:\n{}", run.stderr);
        }
        assert!(!table_path(&out, Flavour::LowVt, "tt_27").exists(), "{name} wrote a table");
    }
}
