// ----------------------------------------------------------------------------
// ferry.rs : command line of the readout crate
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use ferry_readout::kit::Kit;
use ferry_readout::{centroid, geometry, matrix, write_views, Error, Primitive};

const USAGE: &str = "usage: ferry build [--out DIR] [CELL ...]
       ferry centroid [CELL ...]
       ferry list
       ferry help";

const HELP: &str = "
build  writes the named cells, or the whole matrix, as DIR/spice, DIR/gds
       and DIR/lef, with DIR build unless --out names another
centroid
       checks that the matched devices of the named cells, or of every
       cell of the matrix that has them, share one centroid in both axes
       within one grid step, and fails when one does not
list   prints the kinds of cell with the range of each size, and the matrix
help   prints this text

The kit is $PDK (sky130A when unset) under $PDK_ROOT. GDS date stamps are
SOURCE_DATE_EPOCH, or the Unix epoch when it is unset.";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("ferry: {message}");
            ExitCode::FAILURE
        }
    }
}

fn run(args: &[String]) -> Result<(), String> {
    let Some((command, rest)) = args.split_first() else {
        return Err(USAGE.to_string());
    };
    match command.as_str() {
        "help" | "--help" | "-h" => {
            println!("{USAGE}\n{HELP}");
            Ok(())
        }
        "list" if rest.is_empty() => list(&open_kit()?),
        "list" => Err(format!("list takes no arguments\n{USAGE}")),
        "build" => build(rest),
        "centroid" => check_centroids(rest),
        other => Err(format!("unknown command {other}\n{USAGE}")),
    }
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
    let cells = named_cells(&kit, &names)?;
    for cell in &cells {
        write_views(cell.as_ref(), &kit, &out)
            .map_err(|e: Error| format!("cell {}: {e}", cell.cell_name()))?;
        println!("built {}", cell.cell_name());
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
