// ----------------------------------------------------------------------------
// ferry.rs : command line of the readout crate
// ----------------------------------------------------------------------------

use std::ffi::OsString;
use std::io::{self, Write as _};
use std::num::IntErrorKind;
use std::path::{Component, Path, PathBuf};
use std::process::ExitCode;
use std::sync::atomic::{AtomicBool, Ordering};
use std::sync::OnceLock;

use ferry_readout::gmid::sweep;
use ferry_readout::models::Flavour;
use ferry_readout::{noise_model, sizing};
use ferry_readout::kit::Kit;
use ferry_readout::{centroid, files, geometry, matrix, readout, write_views, Error, Primitive};

const USAGE: &str = "usage: ferry build [--out DIR] [CELL ...]
       ferry centroid [CELL ...]
       ferry gmid [--out DIR] [--flavour F] [--corner C] [--width W] [--length L] [-j N]
       ferry list
       ferry model [--spice DIR] [--tables DIR] [--out DIR] [-j N]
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
       holds only its widths and lengths. A slice is refused when DIR is
       data/gmid, so that the committed tables are only ever regenerated
       as a whole. Each run has its own
       folder under build/gmid, and N runs go at a time, the available
       cores unless -j gives N
list   prints the kinds of cell with the range of each size, and the matrix
model  compares the analytic output-noise model of the column with
       ngspice's .noise, for column and column_nom7 at tt_27, where it
       gates, and at ss_85, sf_85 and ff_m40, where it only prints. Each
       run holds the column as the noise bench does, takes the operating
       point and .noise from ngspice and the device noise currents from the
       gm/ID tables in DIR (data/gmid unless --tables names another), with
       the netlists of ferry build in --spice (build/spice). It prints the
       integrated noise from 1 kHz to 100 MHz and the densities at 1 kHz,
       100 kHz and 1 MHz beside .noise, and each term's share, writes that
       report as OUT/report.txt, and fails when a figure at tt_27 differs
       from .noise by more than 25 %. Runs go in folders under OUT
       (build/noise_model unless --out names another), N at a time, the
       available cores unless -j gives N
size   prints the column's sizing and the figures that it predicts from
       the gm/ID tables in DIR (data/gmid unless --tables names another) at
       every corner, with each binding row's worst corner and margin.
       --params writes the sizing as the .param lines of tb/sizing, --json
       the predictions that checks/sizing_deck.py compares, and --sweep
       prints the share of M7 against every row's worst-corner margin.
       Every corner at which a row misses is listed last. The exit status
       is 0 when every row is met, 1 when one is missed, and 2 when the
       figures cannot be predicted, a file cannot be written or an option
       is wrong. When the figures cannot be predicted or a file cannot be
       written, the files named by --params and --json are removed, so
       that no earlier sizing is left under their names
help   prints this text, and list and help take no arguments

Every file is written under a scratch name beside it (NAME.PID.partial)
and renamed once it is complete. A build that stops on a failure says how
many cells it wrote, and leaves no view of the failed cell.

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

// ----------------------------------------------------------------------------
// Output
// ----------------------------------------------------------------------------

static OUTPUT_CLOSED: AtomicBool = AtomicBool::new(false);
static OUTPUT_FAILED: OnceLock<String> = OnceLock::new();

/// Prints `text` as it is. A write error ends the printing and never the
/// work, so a build piped into `head` still writes every cell. A closed
/// pipe is the reader's choice and passes silently, and any other error
/// fails the command once its work is done.
fn show(text: &str) {
    if OUTPUT_CLOSED.load(Ordering::Relaxed) {
        return;
    }
    let mut stdout = io::stdout().lock();
    if let Err(err) = stdout.write_all(text.as_bytes()).and_then(|()| stdout.flush()) {
        OUTPUT_CLOSED.store(true, Ordering::Relaxed);
        if err.kind() != io::ErrorKind::BrokenPipe {
            let _ = OUTPUT_FAILED.set(err.to_string());
        }
    }
}

/// println! through `show`.
macro_rules! say {
    () => {
        show("\n")
    };
    ($($arg:tt)*) => {
        show(&format!("{}\n", format_args!($($arg)*)))
    };
}

// ----------------------------------------------------------------------------
// Arguments and dispatch
// ----------------------------------------------------------------------------

fn main() -> ExitCode {
    let words: Vec<OsString> = std::env::args_os().skip(1).collect();

    // ferry size gives status 2 to every failure but a predicted miss
    let failed = if words.first().is_some_and(|word| word == "size") { UNPREDICTED } else { 1 };

    let outcome = text_arguments(&words, failed).and_then(|args| run(&args));
    let outcome = match (outcome, OUTPUT_FAILED.get()) {
        (outcome, None) => outcome,
        (Ok(()), Some(err)) => Err(Failure { status: failed, message: format!("standard output: {err}") }),
        (Err(failure), Some(err)) => Err(Failure {
            status: failure.status.max(failed),
            message: format!("{}\nstandard output: {err}", failure.message),
        }),
    };
    match outcome {
        Ok(()) => ExitCode::SUCCESS,
        Err(failure) => {
            let _ = writeln!(io::stderr(), "ferry: {}", failure.message);
            ExitCode::from(failure.status)
        }
    }
}

/// The arguments as text. One that is not UTF-8 is named in its lossy form,
/// where each byte that cannot be read shows as U+FFFD.
fn text_arguments(words: &[OsString], status: u8) -> Result<Vec<String>, Failure> {
    words
        .iter()
        .map(|word| {
            word.clone().into_string().map_err(|word| Failure {
                status,
                message: format!("argument {:?} is not UTF-8 text", word.to_string_lossy()),
            })
        })
        .collect()
}

fn run(args: &[String]) -> Result<(), Failure> {
    let Some((command, rest)) = args.split_first() else {
        return Err(Failure::from(USAGE.to_string()));
    };
    let outcome = match command.as_str() {
        "help" | "--help" | "-h" if rest.is_empty() => {
            say!("{USAGE}\n{HELP}");
            Ok(())
        }
        "list" if rest.is_empty() => open_kit().and_then(|kit| list(&kit)),
        "help" | "--help" | "-h" | "list" => {
            Err(format!("{command} takes no arguments but was given {}\n{USAGE}", rest.join(" ")))
        }
        "build" => build(rest),
        "centroid" => check_centroids(rest),
        "gmid" => gmid(rest),
        "model" => noise_model(rest),
        "size" => return size(rest),
        other => Err(format!("unknown command {other}\n{USAGE}")),
    };
    outcome.map_err(Failure::from)
}

fn open_kit() -> Result<Kit, String> {
    Kit::from_env().map_err(|e| e.to_string())
}

/// The value after an option, or None when it is missing, empty or
/// another option of the command.
fn option_value<'a>(words: &mut std::slice::Iter<'a, String>, options: &[&str]) -> Option<&'a String> {
    let word = words.as_slice().first()?;
    if word.is_empty() || options.contains(&word.as_str()) {
        return None;
    }
    words.next()
}

// ----------------------------------------------------------------------------
// List
// ----------------------------------------------------------------------------

fn list(kit: &Kit) -> Result<(), String> {
    say!("kinds of cell, lengths on the {} nm grid", geometry::GRID);
    for kind in matrix::kinds(kit).map_err(|e| e.to_string())? {
        say!("  {:<42} {}", kind.pattern, kind.description);
        for range in &kind.ranges {
            let span = format!("{} to {} {}", range.minimum, range.maximum, range.unit);
            say!("      {}  {:<14} {}", range.letter, range.parameter, span.trim_end());
        }
    }
    say!("matrix");
    for cell in matrix::cells(kit).map_err(|e| e.to_string())? {
        say!("  {}", cell.cell_name());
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
            let folder = option_value(&mut words, &["--out"]);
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
    let cells = if whole || !names.is_empty() { named_cells(&kit, &names)? } else { Vec::new() };
    let readout_cells = if whole || readout_named { readout::CELLS.len() } else { 0 };

    // a build that stops says how far it came
    let total = cells.len() + readout_cells;
    let stopped = |written: usize, message: String| {
        if total > 1 {
            format!("{message}\n{written} of {total} cells were written before this failure and none after it")
        } else {
            message
        }
    };
    for (index, cell) in cells.iter().enumerate() {
        write_views(cell.as_ref(), &kit, &out)
            .map_err(|e: Error| stopped(index, format!("cell {}: {e}", cell.cell_name())))?;
        say!("built {}", cell.cell_name());
    }
    if readout_cells > 0 {
        let written = readout::write_schematics(&kit, &sizing::chosen(), &out)
            .map_err(|e| stopped(cells.len(), format!("readout cells: {e}")))?;
        for name in written {
            say!("built {name} (schematic)");
        }
    }
    say!("views in {} (spice, gds, lef)", out.display());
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

    // every verdict before the table, so that an error stands alone
    let verdicts = cells
        .iter()
        .map(|cell| centroid::check(&cell.circuit()).map_err(|e| e.to_string()))
        .collect::<Result<Vec<_>, String>>()?;

    let mut failed = Vec::new();
    say!("{:<36} {:<8} {:>10} {:>10}", "cell", "device", "x nm", "y nm");
    for verdict in &verdicts {
        for (index, c) in verdict.centroids.iter().enumerate() {
            let name = if index == 0 { verdict.cell.as_str() } else { "" };
            say!("{name:<36} {:<8} {:>10.1} {:>10.1}", c.device, c.x, c.y);
        }
        let worst = &verdict.worst;
        let judged = if verdict.passed() { "pass" } else { "FAIL" };
        say!(
            "{:<36} {:<8} {} to {} {:+.1} nm in {}, {judged}",
            "", "worst", worst.first, worst.second, worst.nm, worst.axis
        );
        if !verdict.passed() {
            failed.push(verdict.cell.clone());
        }
    }
    if failed.is_empty() {
        say!("centroids of {} cells within {} nm", verdicts.len(), centroid::TOLERANCE);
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

/// Folder of the committed tables, from where ferry is run.
const COMMITTED_TABLES: &str = "data/gmid";

/// Options that each take one value, as NAME VALUE pairs in any order, each
/// given at most once.
fn value_options<const N: usize>(args: &[String], names: [&str; N]) -> Result<[Option<String>; N], String> {
    let mut values: [Option<String>; N] = std::array::from_fn(|_| None);
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let Some(index) = names.iter().position(|name| name == word) else {
            return Err(format!("unknown option {word}\n{USAGE}"));
        };
        let given = option_value(&mut words, &names).ok_or_else(|| format!("{word} needs a value\n{USAGE}"))?;
        if values[index].replace(given.clone()).is_some() {
            return Err(format!("{word} is given twice\n{USAGE}"));
        }
    }
    Ok(values)
}

/// The runs at a time that -j gives, or the available cores.
fn workers(text: Option<String>, what: &str) -> Result<usize, String> {
    match text {
        None => Ok(std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)),
        Some(text) => match text.parse::<usize>() {
            Ok(n) if n >= 1 => Ok(n),
            Err(err) if *err.kind() == IntErrorKind::PosOverflow => {
                Err(format!("-j of {text} is too large a number of {what} at a time"))
            }
            _ => Err(format!("-j of {text} is not a whole number of at least 1")),
        },
    }
}

fn gmid(args: &[String]) -> Result<(), String> {
    let [out, flavour, corner, width, length, workers_text] =
        value_options(args, ["--out", "--flavour", "--corner", "--width", "--length", "-j"])?;

    // values
    let workers = workers(workers_text, "sweeps")?;
    for (what, text) in [("width", &width), ("length", &length)] {
        if let Some(text) = text.as_deref().filter(|text| text.parse::<f64>().is_ok_and(|um| um <= 0.0)) {
            return Err(format!("{what} {text} um is refused, because a {what} must be above zero"));
        }
    }
    let jobs = sweep::plan(flavour.as_deref(), corner.as_deref(), width.as_deref(), length.as_deref())
        .map_err(|e| e.to_string())?;

    // a slice never replaces the committed tables
    let slice = flavour.is_some() || corner.is_some() || width.is_some() || length.is_some();
    let out = PathBuf::from(out.unwrap_or_else(|| COMMITTED_TABLES.to_string()));
    if slice && holds_committed_tables(&out)? {
        return Err(format!(
            "{} holds the committed tables, and a slice (--flavour, --corner, --width or --length) \
             is written only to another folder, named with --out",
            out.display()
        ));
    }
    let runs = PathBuf::from("build/gmid");

    let kit = open_kit()?;
    let started = std::time::Instant::now();
    say!("{} sweeps, {} at a time, runs in {}", jobs.len(), workers.min(jobs.len()), runs.display());
    let report = |written: &sweep::Written| {
        say!(
            "{:<24} {:>5} rows {:>7.1} s  {}",
            written.name,
            written.rows,
            written.seconds,
            written.path.display()
        );
    };
    let written = sweep::run(&kit, &jobs, &runs, &out, workers, &report).map_err(|e| e.to_string())?;
    say!(
        "{} tables in {} after {:.0} s",
        written.len(),
        out.display(),
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

// ----------------------------------------------------------------------------
// Noise model
// ----------------------------------------------------------------------------

fn noise_model(args: &[String]) -> Result<(), String> {
    let [spice, tables, out, workers_text] = value_options(args, ["--spice", "--tables", "--out", "-j"])?;
    let workers = workers(workers_text, "runs")?;
    let here = std::env::current_dir().map_err(|err| format!("working folder: {err}"))?;
    let spice = here.join(spice.unwrap_or_else(|| "build/spice".to_string()));
    let tables = here.join(tables.unwrap_or_else(|| COMMITTED_TABLES.to_string()));
    let out = here.join(out.unwrap_or_else(|| "build/noise_model".to_string()));

    let kit = open_kit()?;
    say!("noise model: {} runs, {} at a time, in {}", noise_model::jobs().len(), workers, out.display());
    let outcomes = noise_model::run(&kit, &spice, &tables, &here, &out, workers).map_err(|e| e.to_string())?;
    let (text, misses) = noise_model::report(&outcomes);
    files::write_whole(&out.join("report.txt"), text.as_bytes()).map_err(|e| e.to_string())?;
    show(&text);
    if misses.is_empty() {
        Ok(())
    } else {
        Err(format!("the noise model differs from .noise in {} gated figures, see {}", misses.len(), out.join("report.txt").display()))
    }
}

/// Whether `out` resolves to data/gmid under the working folder or under
/// the crate that this ferry was built from.
fn holds_committed_tables(out: &Path) -> Result<bool, String> {
    let here = std::env::current_dir().map_err(|err| format!("working folder: {err}"))?;
    let target = resolved(&here.join(out));
    let committed = [here.join(COMMITTED_TABLES), Path::new(env!("CARGO_MANIFEST_DIR")).join(COMMITTED_TABLES)];
    Ok(committed.iter().any(|folder| resolved(folder) == target))
}

/// An absolute path with its links followed as far as it exists, and with
/// `.` and `..` taken out of the part that does not exist yet.
fn resolved(path: &Path) -> PathBuf {
    let parts: Vec<Component> = path.components().collect();
    for existing in (1..=parts.len()).rev() {
        let Ok(mut real) = parts[..existing].iter().collect::<PathBuf>().canonicalize() else {
            continue;
        };
        for part in &parts[existing..] {
            match part {
                Component::ParentDir => {
                    real.pop();
                }
                Component::Normal(name) => real.push(name),
                _ => {}
            }
        }
        return real;
    }
    path.to_path_buf()
}

// ----------------------------------------------------------------------------
// Size
// ----------------------------------------------------------------------------

fn size(args: &[String]) -> Result<(), Failure> {
    let unpredicted = |message: String| Failure { status: UNPREDICTED, message };

    // options
    const OPTIONS: [&str; 4] = ["--tables", "--params", "--json", "--sweep"];
    let mut tables = PathBuf::from(COMMITTED_TABLES);
    let mut params: Option<PathBuf> = None;
    let mut json: Option<PathBuf> = None;
    let mut sweep_share = false;
    let mut words = args.iter();
    while let Some(word) = words.next() {
        let mut value = |name: &str| {
            option_value(&mut words, &OPTIONS)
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

    // The --params and --json files are removed on status 2, because make
    // sizing-deck would otherwise compare an earlier run's as this one's.
    match predict(&tables, params.as_deref(), json.as_deref(), sweep_share) {
        Err(mut failure) if failure.status == UNPREDICTED => {
            let removed = files::remove_files(params.iter().chain(&json).map(PathBuf::as_path));
            if !removed.is_empty() {
                let removed: Vec<String> = removed.iter().map(|path| path.display().to_string()).collect();
                failure.message +=
                    &format!("\n{} removed, so that no earlier sizing is read as this run's", removed.join(" and "));
            }
            Err(failure)
        }
        outcome => outcome,
    }
}

fn predict(tables: &Path, params: Option<&Path>, json: Option<&Path>, sweep_share: bool) -> Result<(), Failure> {
    let unpredicted = |message: String| Failure { status: UNPREDICTED, message };

    // predictions and worst corners
    let chosen = sizing::chosen();
    let all = sizing::predict_all(tables, &chosen).map_err(|e| unpredicted(e.to_string()))?;
    say!("{}", sizing::summary_text(&chosen));
    show(&sizing::table_text(&all));
    say!();
    let margins = sizing::row_margins(&all).map_err(|e| unpredicted(e.to_string()))?;
    say!("{:<18} {:<8} {:>10} {:>8} {:>9}", "row", "worst at", "figure", "limit", "margin %");
    for (row, corner, figure, margin) in &margins {
        let limit = sizing::ROWS.iter().find(|r| r.0 == *row).map_or(f64::NAN, |r| r.1);
        say!("{row:<18} {corner:<8} {figure:>10.3} {limit:>8} {:>9.1}", margin * 100.0);
    }

    // files and the share sweep
    if let Some(path) = params {
        // tb/sizing draws the SF and M7 as nfet_01v8_lvt
        if chosen.sf_flavour != Flavour::LowVt || chosen.m7_flavour != Flavour::LowVt {
            return Err(unpredicted("--params: the sizing deck holds a low-Vt SF and M7 only".to_string()));
        }
        files::write_whole(path, sizing::params_text(&chosen).as_bytes()).map_err(|e| unpredicted(e.to_string()))?;
    }
    if let Some(path) = json {
        let text = sizing::predictions_json(&all).map_err(|e| unpredicted(e.to_string()))?;
        files::write_whole(path, text.as_bytes()).map_err(|e| unpredicted(e.to_string()))?;
    }
    if sweep_share {
        say!();
        show(&sizing::sweep_text(tables, &chosen).map_err(|e| unpredicted(e.to_string()))?);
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
                say!();
            }
            let bound = if below { "maximum" } else { "minimum" };
            say!("{row:<18} misses at {corner:<8} {figure:>10.3} against its {bound} of {limit}");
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
