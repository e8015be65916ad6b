// ----------------------------------------------------------------------------
// ferry.rs : command line of the readout crate
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use ferry_readout::gmid::sweep;
use ferry_readout::models::Flavour;
use ferry_readout::sizing;
use ferry_readout::kit::Kit;
use ferry_readout::{centroid, geometry, matrix, readout, write_views, Error, Primitive};

const USAGE: &str = "usage: ferry build [--out DIR] [CELL ...]
       ferry centroid [CELL ...]
       ferry gmid [--out DIR] [--flavour F] [--corner C] [--width W] [--length L] [-j N]
       ferry list
       ferry size [--tables DIR] [--params FILE] [--json FILE] [--sweep]
       ferry help";

const HELP: &str = "
build  writes the named cells, or the whole matrix and the readout cells,
       as DIR/spice, DIR/gds and DIR/lef, with DIR build unless --out
       names another. The readout cells (pixel, column_load,
       column_load_nom7, cds, column, column_nom7) are written from the
       committed sizing as SPICE only, beside DIR/spice/readout_levels.spice,
       the levels and windows that the column's benches read
centroid
       checks that the matched devices of the named cells, or of every
       cell of the matrix that has them, share one centroid in both axes
       within one grid step, and fails when one does not
gmid   sweeps one finger of each width and length on the grid of each
       flavour (nfet_01v8, nfet_01v8_lvt, nfet_03v3_nvt) at each of the 15
       corners in ngspice, and writes the gm/ID tables into DIR, with DIR
       data/gmid unless --out names another. --flavour, --corner, --width
       and --length (in um) sweep a slice, and a table written from a slice
       holds only its widths and lengths. Each run has its own
       folder under build/gmid, and N runs go at a time, the available
       cores unless -j gives N
list   prints the kinds of cell with the range of each size, and the matrix
size   prints the column's sizing and the figures that it predicts from
       the gm/ID tables in DIR (data/gmid unless --tables names another) at
       every corner, with each binding row's worst corner and margin.
       --params writes the sizing as the .param lines of tb/sizing, --json
       the predictions that checks/sizing_deck.py compares, and --sweep
       prints the share of M7 against every row's worst-corner margin.
       Every corner at which a row misses is listed last. The exit status
       is 0 when every row is met, 1 when one is missed, and 2 when the
       figures cannot be predicted, a file cannot be written or an option
       is wrong
help   prints this text

The kit is $PDK (sky130A when unset) under $PDK_ROOT. GDS date stamps are
SOURCE_DATE_EPOCH, or the Unix epoch when it is unset.";

/// Exit statuses of ferry size beyond success. Every other command exits
/// with 1 on any failure.
const MISSED: u8 = 1;
const UNPREDICTED: u8 = 2;

/// A failed command, with its message and exit status.
struct Failure {
    status: u8,
    message: String,
}

impl From<String> for Failure {
    fn from(message: String) -> Failure {
        Failure { status: 1, message }
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(failure) => {
            eprintln!("ferry: {}", failure.message);
            ExitCode::from(failure.status)
        }
    }
}

fn run(args: &[String]) -> Result<(), Failure> {
    let Some((command, rest)) = args.split_first() else {
        return Err(Failure::from(USAGE.to_string()));
    };
    let outcome = match command.as_str() {
        "help" | "--help" | "-h" => {
            println!("{USAGE}\n{HELP}");
            Ok(())
        }
        "list" if rest.is_empty() => open_kit().and_then(|kit| list(&kit)),
        "list" => Err(format!("list takes no arguments\n{USAGE}")),
        "build" => build(rest),
        "centroid" => check_centroids(rest),
        "gmid" => gmid(rest),
        "size" => return size(rest),
        other => Err(format!("unknown command {other}\n{USAGE}")),
    };
    outcome.map_err(Failure::from)
}

fn open_kit() -> Result<Kit, String> {
    Kit::from_env().map_err(|e| e.to_string())
}

// ----------------------------------------------------------------------------
// List
// ----------------------------------------------------------------------------

fn list(kit: &Kit) -> Result<(), String> {
    println!("kinds of cell, lengths on the {} nm grid", geometry::GRID);
    for kind in matrix::kinds(kit).map_err(|e| e.to_string())? {
        println!("  {:<42} {}", kind.pattern, kind.description);
        for range in &kind.ranges {
            let span = format!("{} to {} {}", range.minimum, range.maximum, range.unit);
            println!("      {}  {:<14} {}", range.letter, range.parameter, span.trim_end());
        }
    }
    println!("matrix");
    for cell in matrix::cells(kit).map_err(|e| e.to_string())? {
        println!("  {}", cell.cell_name());
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Build
// ----------------------------------------------------------------------------

fn build(args: &[String]) -> Result<(), String> {
    let mut out: Option<PathBuf> = None;
    let mut names: Vec<String> = Vec::new();
    let mut words = args.iter();
    while let Some(word) = words.next() {
        if word == "--out" {
            let folder = words.next().filter(|folder| !folder.is_empty());
            let folder = folder.ok_or_else(|| format!("--out needs a folder\n{USAGE}"))?;
            if out.replace(PathBuf::from(folder)).is_some() {
                return Err(format!("--out is given twice\n{USAGE}"));
            }
        } else if word.starts_with('-') {
            return Err(format!("unknown option {word}\n{USAGE}"));
        } else if !names.contains(word) {
            names.push(word.clone());
        }
    }
    let out = out.unwrap_or_else(|| PathBuf::from("build"));

    let kit = open_kit()?;
    let readout_named = names.iter().any(|name| readout::CELLS.contains(&name.as_str()));
    names.retain(|name| !readout::CELLS.contains(&name.as_str()));
    let whole = names.is_empty() && !readout_named;
    if whole || !names.is_empty() {
        let cells = named_cells(&kit, &names)?;
        for cell in &cells {
            write_views(cell.as_ref(), &kit, &out)
                .map_err(|e: Error| format!("cell {}: {e}", cell.cell_name()))?;
            println!("built {}", cell.cell_name());
        }
    }
    if whole || readout_named {
        let written = readout::write_schematics(&kit, &sizing::chosen(), &out)
            .map_err(|e| format!("readout cells: {e}"))?;
        for name in written {
            println!("built {name} (schematic)");
        }
    }
    println!("views in {} (spice, gds, lef)", out.display());
    Ok(())
}

/// The named cells, or the whole matrix when none is named.
fn named_cells(kit: &Kit, names: &[String]) -> Result<Vec<Box<dyn Primitive>>, String> {
    if names.is_empty() {
        return matrix::cells(kit).map_err(|e| e.to_string());
    }
    names
        .iter()
        .map(|name| {
            matrix::by_name(kit, name).map_err(|e| match e {
                Error::UnknownCell(_) | Error::NotCanonical { .. } | Error::NumberTooLarge { .. } => e.to_string(),
                _ => format!("cell {name}: {e}"),
            })
        })
        .collect()
}

// ----------------------------------------------------------------------------
// Centroid
// ----------------------------------------------------------------------------

fn check_centroids(args: &[String]) -> Result<(), String> {
    if let Some(option) = args.iter().find(|a| a.starts_with('-')) {
        return Err(format!("unknown option {option}\n{USAGE}"));
    }
    let kit = open_kit()?;
    let mut cells = named_cells(&kit, args)?;
    if args.is_empty() {
        cells.retain(|cell| !cell.circuit().sites.is_empty());
        if cells.is_empty() {
            return Err("no cell of the matrix has matched devices".to_string());
        }
    }

    let mut failed = Vec::new();
    println!("{:<36} {:<8} {:>10} {:>10}", "cell", "device", "x nm", "y nm");
    for cell in &cells {
        let verdict = centroid::check(&cell.circuit()).map_err(|e| e.to_string())?;
        for (index, c) in verdict.centroids.iter().enumerate() {
            let name = if index == 0 { verdict.cell.as_str() } else { "" };
            println!("{name:<36} {:<8} {:>10.1} {:>10.1}", c.device, c.x, c.y);
        }
        let worst = &verdict.worst;
        let judged = if verdict.passed() { "pass" } else { "FAIL" };
        println!(
            "{:<36} {:<8} {} to {} {:+.1} nm in {}, {judged}",
            "", "worst", worst.first, worst.second, worst.nm, worst.axis
        );
        if !verdict.passed() {
            failed.push(verdict.cell.clone());
        }
    }
    if failed.is_empty() {
        println!("centroids of {} cells within {} nm", cells.len(), centroid::TOLERANCE);
        Ok(())
    } else {
        Err(format!(
            "centroids more than {} nm apart in {}",
            centroid::TOLERANCE,
            failed.join(", ")
        ))
    }
}

// ----------------------------------------------------------------------------
// gm/ID tables
// ----------------------------------------------------------------------------

fn gmid(args: &[String]) -> Result<(), String> {
    let mut options: [(&str, Option<String>); 6] = [
        ("--out", None),
        ("--flavour", None),
        ("--corner", None),
        ("--width", None),
        ("--length", None),
        ("-j", None),
    ];
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let Some((name, value)) = options.iter_mut().find(|(name, _)| name == word) else {
            return Err(format!("unknown option {word}\n{USAGE}"));
        };
        let given = words.next().filter(|v| !v.is_empty() && !v.starts_with('-'));
        let given = given.ok_or_else(|| format!("{name} needs a value\n{USAGE}"))?;
        if value.replace(given.clone()).is_some() {
            return Err(format!("{name} is given twice\n{USAGE}"));
        }
    }
    let [(_, out), (_, flavour), (_, corner), (_, width), (_, length), (_, workers)] = options;

    let workers = match workers {
        None => std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1),
        Some(text) => match text.parse::<usize>() {
            Ok(n) if n >= 1 => n,
            _ => return Err(format!("-j of {text} is not a whole number of at least 1")),
        },
    };
    let jobs = sweep::plan(flavour.as_deref(), corner.as_deref(), width.as_deref(), length.as_deref())
        .map_err(|e| e.to_string())?;
    let out = PathBuf::from(out.unwrap_or_else(|| "data/gmid".to_string()));
    let runs = PathBuf::from("build/gmid");

    let kit = open_kit()?;
    let started = std::time::Instant::now();
    println!("{} sweeps, {} at a time, runs in {}", jobs.len(), workers.min(jobs.len()), runs.display());
    let report = |written: &sweep::Written| {
        println!(
            "{:<24} {:>5} rows {:>7.1} s  {}",
            written.name,
            written.rows,
            written.seconds,
            written.path.display()
        );
    };
    let written = sweep::run(&kit, &jobs, &runs, &out, workers, &report).map_err(|e| e.to_string())?;
    println!(
        "{} tables in {} after {:.0} s",
        written.len(),
        out.display(),
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

// ----------------------------------------------------------------------------
// Size
// ----------------------------------------------------------------------------

fn size(args: &[String]) -> Result<(), Failure> {
    let unpredicted = |message: String| Failure { status: UNPREDICTED, message };

    // options
    let mut tables = PathBuf::from("data/gmid");
    let mut params: Option<PathBuf> = None;
    let mut json: Option<PathBuf> = None;
    let mut sweep_share = false;
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = |name: &str| {
            words
                .next()
                .filter(|v| !v.is_empty())
                .map(PathBuf::from)
                .ok_or_else(|| unpredicted(format!("{name} needs a value\n{USAGE}")))
        };
        match word.as_str() {
            "--tables" => tables = value("--tables")?,
            "--params" => params = Some(value("--params")?),
            "--json" => json = Some(value("--json")?),
            "--sweep" => sweep_share = true,
            other => return Err(unpredicted(format!("unknown option {other}\n{USAGE}"))),
        }
    }

    // predictions and worst corners
    let chosen = sizing::chosen();
    let all = sizing::predict_all(&tables, &chosen).map_err(|e| unpredicted(e.to_string()))?;
    println!("{}", sizing::summary_text(&chosen));
    print!("{}", sizing::table_text(&all));
    println!();
    let margins = sizing::row_margins(&all).map_err(|e| unpredicted(e.to_string()))?;
    println!("{:<18} {:<8} {:>10} {:>8} {:>9}", "row", "worst at", "figure", "limit", "margin %");
    for (row, corner, figure, margin) in &margins {
        let limit = sizing::ROWS.iter().find(|r| r.0 == *row).map_or(f64::NAN, |r| r.1);
        println!("{row:<18} {corner:<8} {figure:>10.3} {limit:>8} {:>9.1}", margin * 100.0);
    }

    // files and the share sweep
    if let Some(path) = params {
        // tb/sizing draws the SF and M7 as nfet_01v8_lvt
        if chosen.sf_flavour != Flavour::LowVt || chosen.m7_flavour != Flavour::LowVt {
            return Err(unpredicted("--params: the sizing deck holds a low-Vt SF and M7 only".to_string()));
        }
        std::fs::write(&path, sizing::params_text(&chosen))
            .map_err(|e| unpredicted(format!("{}: {e}", path.display())))?;
    }
    if let Some(path) = json {
        let text = sizing::predictions_json(&all).map_err(|e| unpredicted(e.to_string()))?;
        std::fs::write(&path, text).map_err(|e| unpredicted(format!("{}: {e}", path.display())))?;
    }
    if sweep_share {
        println!();
        print!("{}", sizing::sweep_text(&tables, &chosen).map_err(|e| unpredicted(e.to_string()))?);
    }

    // every corner of a missed row
    let mut missed = Vec::new();
    for &(row, limit, below) in &sizing::ROWS {
        for (corner, p) in &all {
            let figure = sizing::row_figure(row, p);
            if sizing::margin(limit, below, figure) >= 0.0 {
                continue;
            }
            if missed.is_empty() {
                println!();
            }
            let bound = if below { "maximum" } else { "minimum" };
            println!("{row:<18} misses at {corner:<8} {figure:>10.3} against its {bound} of {limit}");
            if !missed.contains(&row) {
                missed.push(row);
            }
        }
    }
    if missed.is_empty() {
        Ok(())
    } else {
        Err(Failure { status: MISSED, message: format!("predicted to miss {}", missed.join(", ")) })
    }
}
