// ----------------------------------------------------------------------------
// sweep.rs : ngspice sweeps that write the gm/ID tables
// ----------------------------------------------------------------------------

use std::collections::HashMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use super::{
    flavour_by_name, flavour_name, table_path, unphysical, COLUMNS, COORDINATES, CORNERS, MAY_BE_NOT_AVAILABLE,
    NOT_AVAILABLE,
};
use crate::geometry::um_text;
use crate::kit::Kit;
use crate::models::Flavour;
use crate::primitives::finger::FingerDevice;
use crate::{create_folder, files, ngspice, Error, Primitive};

const DECK: &str = include_str!("../../tb/gmid/sweep.sp");
const SPICE_INIT: &str = include_str!("../../tb/gmid/.spiceinit");

/// The library that loads fastest of the kit's SPICE models.
pub const LIBRARY: &str = "libs.tech/combined/sky130.lib.spice";

/// Bias grid of one flavour, in mV, and the fingers swept on it, each a
/// width with its lengths in nm. Each voltage axis spans the biases at
/// which the column uses the flavour, because the reader never
/// extrapolates: the follower's source runs from about 0.25 V at full
/// signal to 1.35 V in the dark for a short finger, its drain-source
/// voltage from 0.45 to 1.55 V,
/// RS conducts at a few mV, and RST's source rises to VRST at the end of a
/// reset. M6's drain is swept closely where it leaves saturation, since
/// its output conductance changes by decades there. The native device is
/// also taken deep off, where its gate capacitance is its overlap alone.
pub struct Grid {
    pub fingers: &'static [(i64, &'static [i64])],
    pub vds: &'static [i64],
    pub vsb: &'static [i64],
    pub vgs_first: i64,
    pub vgs_last: i64,
    /// Gate voltages below the swept range, where the device is off.
    pub vgs_off: &'static [i64],
}

pub const VGS_STEP: i64 = 50;

/// A finger's width and length in nm.
pub type Size = (i64, i64);

/// Fingers sit on the kit's discrete model bins. Fingers of 1 um are swept
/// at every length, and the narrow ones only at the lengths at which the
/// column draws a device of the flavour, which keeps the 45 tables under
/// 20 MB.
pub fn grid(flavour: Flavour) -> Grid {
    match flavour {
        // 0.55 um stands in for 0.5 um, which has no bin. The narrow
        // fingers are left out at 1 um, and the longest bin of 1 um width
        // ends at 6 um.
        Flavour::LowVt => Grid {
            fingers: &[(420, &[150]), (550, &[150]), (1000, &[150, 250, 500, 1000, 2000, 4000, 6000])],
            vds: &[50, 400, 600, 1100, 1600],
            vsb: &[0, 600, 1200, 1500],
            vgs_first: 200,
            vgs_last: 1600,
            vgs_off: &[],
        },
        // 0.55 um stands in for 0.5 um, which has no bin, and 16 um is left
        // out, as its nearest bin (20 um) is at 0.42 um only. The narrow
        // fingers are left out at 0.15, 1, 8 and 20 um.
        Flavour::Regular => Grid {
            fingers: &[
                (420, &[500, 2000, 4000]),
                (550, &[500, 2000, 4000]),
                (1000, &[150, 500, 1000, 2000, 4000, 8000]),
            ],
            vds: &[50, 200, 400, 600, 1100, 1600],
            vsb: &[0, 1000],
            vgs_first: 200,
            vgs_last: 1500,
            vgs_off: &[],
        },
        // No discrete bin reaches 0.9 um, which the continuous models hold
        // up to 0.908 um, so that length keeps its one finger of 1 um. At
        // 0.5 um of length the binned width nearest 0.5 um is 0.42 um.
        Flavour::Native => Grid {
            fingers: &[(420, &[500]), (1000, &[500, 900])],
            vds: &[50, 400, 1100],
            vsb: &[0, 900, 1800],
            vgs_first: 0,
            vgs_last: 1500,
            vgs_off: &[-800],
        },
    }
}

/// Values that the deck writes on each row after its four coordinates.
const RAW_VALUES: usize = 14;

/// Fingers swept for each flavour, by width and then length.
pub fn sizes(flavour: Flavour) -> Vec<Size> {
    grid(flavour)
        .fingers
        .iter()
        .flat_map(|&(width, lengths)| lengths.iter().map(move |&length| (width, length)))
        .collect()
}

pub fn vgs_values(flavour: Flavour) -> Vec<i64> {
    let g = grid(flavour);
    let swept = (g.vgs_first / VGS_STEP..=g.vgs_last / VGS_STEP).map(|step| step * VGS_STEP);
    g.vgs_off.iter().copied().chain(swept).collect()
}

/// Millivolts as volts, without trailing zeros.
fn volts(millivolts: i64) -> String {
    um_text(millivolts.into())
}

// ----------------------------------------------------------------------------
// Corners
// ----------------------------------------------------------------------------

/// A corner of the specification: the kit's library section and a
/// temperature in degrees Celsius.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Corner {
    pub name: &'static str,
    pub section: &'static str,
    pub temperature: i32,
}

/// The corner of a name such as ss_m40, where m marks a temperature below
/// zero.
pub fn corner(name: &str) -> Option<Corner> {
    let name = *CORNERS.iter().find(|&&c| c == name)?;
    let (section, temperature) = name.split_once('_')?;
    let temperature = match temperature.strip_prefix('m') {
        Some(magnitude) => -magnitude.parse::<i32>().ok()?,
        None => temperature.parse().ok()?,
    };
    Some(Corner { name, section, temperature })
}

// ----------------------------------------------------------------------------
// Plan
// ----------------------------------------------------------------------------

/// One flavour at one corner, with every finger or the slice of them at
/// one width, one length or both, in nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Job {
    pub flavour: Flavour,
    pub corner: Corner,
    pub width: Option<i64>,
    pub length: Option<i64>,
}

impl Job {
    /// Name of the run folder and of the table, such as nfet_01v8_lvt_tt_27.
    pub fn name(&self) -> String {
        format!("{}_{}", flavour_name(self.flavour), self.corner.name)
    }

    pub fn sizes(&self) -> Vec<Size> {
        sizes(self.flavour)
            .into_iter()
            .filter(|&(w, l)| self.width.is_none_or(|width| width == w) && self.length.is_none_or(|length| length == l))
            .collect()
    }

    /// The command that writes exactly this table.
    pub fn command(&self) -> String {
        let mut command = format!(
            "ferry gmid --flavour {} --corner {}",
            flavour_name(self.flavour),
            self.corner.name
        );
        if let Some(width) = self.width {
            let _ = write!(command, " --width {}", um_text(width.into()));
        }
        if let Some(length) = self.length {
            let _ = write!(command, " --length {}", um_text(length.into()));
        }
        command
    }
}

/// The one of `swept` (nm) that a number of um from the command line names.
fn swept_nm(text: &str, what: &str, swept: &[i64]) -> Result<Option<i64>, Error> {
    let value = text
        .parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| Error::Simulation(format!("{what} {text} is not a number of um")))?;
    Ok(swept.iter().copied().find(|&nm| (value * 1000.0 - nm as f64).abs() <= 1e-6))
}

fn um_list(values: &[i64]) -> String {
    let mut values = values.to_vec();
    values.sort();
    values.dedup();
    values.iter().map(|&nm| um_text(nm.into())).collect::<Vec<_>>().join(", ")
}

/// Jobs of every flavour and corner, or of the one named of each, with
/// every finger or the slice at the width and length named in um.
pub fn plan(
    flavour: Option<&str>,
    corner_name: Option<&str>,
    width: Option<&str>,
    length: Option<&str>,
) -> Result<Vec<Job>, Error> {
    let flavours = match flavour {
        None => Flavour::ALL.to_vec(),
        Some(name) => vec![flavour_by_name(name).ok_or_else(|| {
            let names: Vec<&str> = Flavour::ALL.iter().map(|&f| flavour_name(f)).collect();
            Error::Simulation(format!("unknown flavour {name}: the flavours are {}", names.join(", ")))
        })?],
    };
    let corners = match corner_name {
        None => CORNERS.iter().filter_map(|name| corner(name)).collect(),
        Some(name) => vec![corner(name).ok_or_else(|| {
            Error::Simulation(format!("unknown corner {name}: the corners are {}", CORNERS.join(", ")))
        })?],
    };

    let mut jobs = Vec::new();
    for &flavour in &flavours {
        let name = flavour_name(flavour);
        let mut swept = sizes(flavour);
        let width_nm = match width {
            None => None,
            Some(text) => {
                let widths: Vec<i64> = swept.iter().map(|&(w, _)| w).collect();
                let Some(nm) = swept_nm(text, "width", &widths)? else {
                    return Err(Error::Simulation(format!(
                        "width {text} um is not swept for {name} ({} um)",
                        um_list(&widths)
                    )));
                };
                swept.retain(|&(w, _)| w == nm);
                Some(nm)
            }
        };
        let length_nm = match length {
            None => None,
            Some(text) => {
                let lengths: Vec<i64> = swept.iter().map(|&(_, l)| l).collect();
                let Some(nm) = swept_nm(text, "length", &lengths)? else {
                    let at = width_nm.map(|w| format!(" at width {} um", um_text(w.into()))).unwrap_or_default();
                    return Err(Error::Simulation(format!(
                        "length {text} um is not swept{at} for {name} ({} um)",
                        um_list(&lengths)
                    )));
                };
                Some(nm)
            }
        };
        for &corner in &corners {
            jobs.push(Job { flavour, corner, width: width_nm, length: length_nm });
        }
    }
    Ok(jobs)
}

// ----------------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------------

/// A cell's file name and its subcircuit text.
struct Cell {
    file: String,
    spice: String,
}

/// Name of a finger in the deck and on its rows, its width and length in
/// nm, such as 420_150.
fn finger_key((width, length): Size) -> String {
    format!("{width}_{length}")
}

fn cells(kit: &Kit, job: &Job) -> Result<Vec<Cell>, Error> {
    job.sizes()
        .into_iter()
        .map(|(width, length)| {
            let device = FingerDevice::new(kit, job.flavour, width, length, 1)?;
            Ok(Cell {
                file: format!("{}.spice", device.cell_name()),
                spice: device.circuit().to_spice(device.kind(), &device.description()),
            })
        })
        .collect()
}

fn deck(kit: &Kit, job: &Job, cells: &[Cell]) -> Result<String, Error> {
    let library = kit.root.join(LIBRARY);
    if !library.is_file() {
        return Err(Error::Kit(format!("kit {}: no SPICE library {}", kit.name, library.display())));
    }

    let includes: Vec<String> = cells.iter().map(|cell| format!(".include {}", cell.file)).collect();
    let keys: Vec<String> = job.sizes().into_iter().map(finger_key).collect();
    let mut devices = String::new();
    for (key, cell) in keys.iter().zip(cells) {
        let subcircuit = cell.file.trim_end_matches(".spice");
        let _ = writeln!(devices, "VF{key:<10} drain            drain{key:<10} 0");
        let _ = writeln!(devices, "XF{key:<10} drain{key:<10}  gate   source  0  {subcircuit}");
        let _ = writeln!(devices, "HF{key:<10} sense{key:<10}  0      VF{key}  1");
    }
    let list = |values: &[i64]| values.iter().map(|&v| volts(v)).collect::<Vec<_>>().join(" ");

    ngspice::fill(
        DECK,
        &[
            ("title", format!("gm/ID sweep of {} at {}", job.flavour.model(), job.corner.name)),
            ("library", library.display().to_string()),
            ("section", job.corner.section.to_string()),
            ("temperature", job.corner.temperature.to_string()),
            ("cells", includes.join("\n")),
            ("devices", devices.trim_end().to_string()),
            ("vds", list(grid(job.flavour).vds)),
            ("vsb", list(grid(job.flavour).vsb)),
            ("vgs", list(&vgs_values(job.flavour))),
            ("fingers", keys.join(" ")),
            ("model", job.flavour.model().to_string()),
        ],
        "the sweep deck",
    )
}

// ----------------------------------------------------------------------------
// Run
// ----------------------------------------------------------------------------

/// A job's deck, ready to run in its folder.
struct Prepared {
    job: Job,
    folder: PathBuf,
    cells: Vec<Cell>,
    deck: String,
}

/// What a finished job wrote.
#[derive(Clone, Debug)]
pub struct Written {
    pub name: String,
    pub path: PathBuf,
    pub rows: usize,
    pub seconds: f64,
}

/// Runs the jobs, `workers` at a time, each in its own folder under `runs`,
/// and writes each table into `out`. A failed job writes no table, and the
/// command fails after the others have finished.
pub fn run(
    kit: &Kit,
    jobs: &[Job],
    runs: &Path,
    out: &Path,
    workers: usize,
    report: &(dyn Fn(&Written) + Sync),
) -> Result<Vec<Written>, Error> {
    let mut prepared = Vec::new();
    for job in jobs {
        let failed = |e: Error| Error::Simulation(format!("{} at {}: {e}", flavour_name(job.flavour), job.corner.name));
        let cells = cells(kit, job).map_err(failed)?;
        let deck = deck(kit, job, &cells).map_err(failed)?;
        prepared.push(Prepared { folder: runs.join(job.name()), job: job.clone(), cells, deck });
    }
    create_folder(out)?;

    ngspice::each(&prepared, workers, |item| {
        let result = run_one(item, out).map_err(|e| {
            Error::Simulation(format!("{} at {}: {e}", flavour_name(item.job.flavour), item.job.corner.name))
        });
        if let Ok(written) = &result {
            report(written);
        }
        result
    })
    .map_err(|failures| {
        Error::Simulation(format!(
            "{} of {} sweeps failed, and their tables were not written\n  {}",
            failures.len(),
            prepared.len(),
            failures.join("\n  ")
        ))
    })
}

fn io(path: &Path) -> impl Fn(std::io::Error) -> Error + '_ {
    move |err| Error::Io(format!("{}: {err}", path.display()))
}

fn run_one(item: &Prepared, out: &Path) -> Result<Written, Error> {
    let start = Instant::now();
    let folder = &item.folder;
    let mut files = vec![
        ("sweep.sp".to_string(), item.deck.clone()),
        (".spiceinit".to_string(), SPICE_INIT.to_string()),
    ];
    files.extend(item.cells.iter().map(|cell| (cell.file.clone(), cell.spice.clone())));
    ngspice::run_in(folder, &files, "sweep.log")?;

    // table
    let rows_path = folder.join("rows.txt");
    let text = fs::read_to_string(&rows_path).map_err(io(&rows_path))?;
    let rows = parse_rows(&text, &item.job).map_err(|e| Error::Simulation(format!("{}: {e}", rows_path.display())))?;
    let path = table_path(out, item.job.flavour, item.job.corner.name);
    let table = table_text(&item.job, &rows, &path)?;
    files::write_whole(&path, table.as_bytes())?;
    Ok(Written {
        name: item.job.name(),
        path,
        rows: rows.len(),
        seconds: start.elapsed().as_secs_f64(),
    })
}

// ----------------------------------------------------------------------------
// Rows
// ----------------------------------------------------------------------------

/// Grid position: width and length in nm, then VDS, VSB and VGS in mV.
type Key = (i64, i64, i64, i64, i64);

/// Rows as the deck writes them, one for every grid point, then a line
/// reading end.
fn parse_rows(text: &str, job: &Job) -> Result<Vec<(Key, [f64; RAW_VALUES])>, Error> {
    let mut rows: HashMap<Key, [f64; RAW_VALUES]> = HashMap::new();
    let mut ended = false;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if ended {
            return Err(Error::Simulation(format!("line {number} follows the end line")));
        }
        if line == "end" {
            ended = true;
            continue;
        }
        let garbled = || Error::Simulation(format!("line {number} is garbled: {line}"));
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 5 + RAW_VALUES || words[0] != "row" {
            return Err(garbled());
        }
        let (width, length) = words[1].split_once('_').ok_or_else(garbled)?;
        let width: i64 = width.parse().map_err(|_| garbled())?;
        let length: i64 = length.parse().map_err(|_| garbled())?;
        let mut coordinates = [0; 3];
        for (value, word) in coordinates.iter_mut().zip(&words[2..5]) {
            let volts: f64 = word.parse().map_err(|_| garbled())?;
            let millivolts = (volts * 1000.0).round();
            if !volts.is_finite() || (volts * 1000.0 - millivolts).abs() >= 1e-6 {
                return Err(garbled());
            }
            *value = millivolts as i64;
        }
        let mut values = [0.0; RAW_VALUES];
        for (value, word) in values.iter_mut().zip(&words[5..]) {
            *value = word.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(garbled)?;
        }
        let key = (width, length, coordinates[0], coordinates[1], coordinates[2]);
        if rows.insert(key, values).is_some() {
            return Err(Error::Simulation(format!("line {number} repeats a grid point: {line}")));
        }
    }
    if !ended {
        return Err(Error::Simulation("the run stopped before its end line".to_string()));
    }

    let mut sorted = Vec::new();
    for (width, length) in job.sizes() {
        for &vds in grid(job.flavour).vds {
            for &vsb in grid(job.flavour).vsb {
                for vgs in vgs_values(job.flavour) {
                    let key = (width, length, vds, vsb, vgs);
                    let values = rows.remove(&key).ok_or_else(|| {
                        Error::Simulation(format!(
                            "no row at w {} um, l {} um, vds {} V, vsb {} V, vgs {} V",
                            um_text(width.into()),
                            um_text(length.into()),
                            volts(vds),
                            volts(vsb),
                            volts(vgs)
                        ))
                    })?;
                    sorted.push((key, values));
                }
            }
        }
    }
    if let Some(key) = rows.keys().min() {
        return Err(Error::Simulation(format!("{} rows outside the grid, such as {key:?}", rows.len())));
    }
    Ok(sorted)
}

/// Table columns from the raw operating point and noise of a finger
/// `width_nm` wide, per um of width. ngspice's cgg, cgs and cgd are
/// intrinsic, with cgs and cgd as dQg/dVs and dQg/dVd, so the overlaps are
/// added and the two signs turned.
fn figures(raw: &[f64; RAW_VALUES], width_nm: i64) -> [f64; COLUMNS.len() - COORDINATES] {
    let [id, gm, gds, gmbs, cgg, cgs, cgd, cgso, cgdo, cgbo, vth, vdsat, sid_1k, sid_1m] = *raw;
    let width = width_nm as f64 / 1000.0;
    [
        id / width,
        gm / id,
        gds / id,
        gmbs / gm,
        (cgg + cgso + cgdo + cgbo) / width,
        (cgso - cgs) / width,
        (cgdo - cgd) / width,
        vth,
        vdsat,
        sid_1k / width,
        sid_1m / width,
    ]
}

/// A number to five significant digits, in the shorter of plain and
/// exponent form.
pub fn significant(value: f64) -> String {
    let exponent_form = format!("{value:.4e}");
    let (mantissa, exponent) = exponent_form.split_once('e').unwrap_or((&exponent_form, "0"));
    let exponent: i32 = exponent.parse().unwrap_or(0);
    let trim = |text: &str| -> String {
        if text.contains('.') {
            text.trim_end_matches('0').trim_end_matches('.').to_string()
        } else {
            text.to_string()
        }
    };
    if (-4..5).contains(&exponent) {
        let decimals = (4 - exponent) as usize;
        let text = trim(&format!("{value:.decimals$}"));
        if text == "-0" { "0".to_string() } else { text }
    } else {
        format!("{}e{exponent}", trim(mantissa))
    }
}

/// The table of a job. A value that breaks its column's bound is written
/// as na where the kit's models are known to give one (MAY_BE_NOT_AVAILABLE),
/// and fails the table anywhere else.
fn table_text(job: &Job, rows: &[(Key, [f64; RAW_VALUES])], path: &Path) -> Result<String, Error> {
    let celsius = job.corner.temperature.into();
    let mut body = String::new();
    let mut not_available = [0usize; COLUMNS.len() - COORDINATES];
    // rows
    for ((width, length, vds, vsb, vgs), raw) in rows {
        let at = || {
            format!(
                "w {} um, l {} um, vds {} V, vsb {} V, vgs {} V",
                um_text((*width).into()),
                um_text((*length).into()),
                volts(*vds),
                volts(*vsb),
                volts(*vgs)
            )
        };
        let mut words = vec![um_text((*width).into()), um_text((*length).into()), volts(*vds), volts(*vsb), volts(*vgs)];
        let values = figures(raw, *width);
        let bad = values.iter().zip(&COLUMNS[COORDINATES..]).find(|(v, _)| !v.is_finite());
        if let Some((_, column)) = bad {
            return Err(Error::Simulation(format!("{column} is not finite at {}, so no table is written", at())));
        }

        // bounds, on each number as written
        for (index, (&value, &column)) in values.iter().zip(&COLUMNS[COORDINATES..]).enumerate() {
            let text = significant(value);
            let written: f64 = text.parse().unwrap_or(value);
            match unphysical(column, written, celsius) {
                None => words.push(text),
                Some(_) if MAY_BE_NOT_AVAILABLE.contains(&column) => {
                    not_available[index] += 1;
                    words.push(NOT_AVAILABLE.to_string());
                }
                Some(reason) => {
                    return Err(Error::Simulation(format!("{reason} at {}, so no table is written", at())));
                }
            }
        }
        let _ = writeln!(body, "{}", words.join(" "));
    }

    // header
    let rule = format!("# {}", "-".repeat(76));
    let file = path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
    let mut text = String::new();
    let _ = writeln!(text, "{rule}");
    let _ = writeln!(text, "# {file} : gm/ID table of one nfet flavour at one corner");
    let _ = writeln!(text, "{rule}");
    let _ = writeln!(
        text,
        "# Generated by {} from {} at {} (section {}, {} C), one finger of each width and length",
        job.command(),
        job.flavour.model(),
        job.corner.name,
        job.corner.section,
        job.corner.temperature
    );
    for (count, column) in not_available.iter().zip(&COLUMNS[COORDINATES..]) {
        if *count > 0 {
            let bound = if column.starts_with("sid") { "at or below 0" } else { "below 0" };
            let rows = if *count == 1 { "row" } else { "rows" };
            let _ = writeln!(text, "# {column} reads na in {count} {rows}, where the model gives it {bound}");
        }
    }
    let _ = writeln!(text, "{}", COLUMNS.join(" "));
    text.push_str(&body);
    Ok(text)
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn job(flavour: Flavour, corner_name: &str, width: Option<i64>, length: Option<i64>) -> Job {
        Job { flavour, corner: corner(corner_name).unwrap(), width, length }
    }

    fn raw_row() -> [f64; RAW_VALUES] {
        [
            3.4e-5, 1.7e-4, 2.7e-6, 2.8e-5, 2.6e-15, -2.4e-15, -2.3e-18, 2.5e-16, 2.4e-16, 5e-21, 0.53, 0.3, 3.2e-20,
            1.3e-23,
        ]
    }

    /// Rows of a whole sweep of `job` in the deck's own loop order.
    fn rows_text(job: &Job) -> Vec<String> {
        let mut lines = Vec::new();
        for &vds in grid(job.flavour).vds {
            for &vsb in grid(job.flavour).vsb {
                for vgs in vgs_values(job.flavour) {
                    for size in job.sizes() {
                        let values: Vec<String> = raw_row().iter().map(|v| format!("{v:E}")).collect();
                        let key = finger_key(size);
                        let coordinates = format!("{key} {} {} {}", volts(vds), volts(vsb), volts(vgs));
                        lines.push(format!("row {coordinates} {}", values.join(" ")));
                    }
                }
            }
        }
        lines
    }

    fn parse(lines: &[String], job: &Job) -> Result<usize, Error> {
        let text = format!("# header\n{}\nend\n", lines.join("\n"));
        parse_rows(&text, job).map(|rows| rows.len())
    }

    #[test]
    fn corners_follow_their_names() {
        assert_eq!(corner("ss_m40"), Some(Corner { name: "ss_m40", section: "ss", temperature: -40 }));
        assert_eq!(corner("fs_85"), Some(Corner { name: "fs_85", section: "fs", temperature: 85 }));
        assert_eq!(corner("tt_25"), None);
        assert_eq!(CORNERS.iter().filter_map(|c| corner(c)).count(), 15);
    }

    #[test]
    fn plan_names_and_slices() {
        assert_eq!(plan(None, None, None, None).unwrap().len(), 45);
        let jobs = plan(Some("nfet_01v8_lvt"), Some("tt_27"), None, Some("0.5")).unwrap();
        assert_eq!(jobs, vec![job(Flavour::LowVt, "tt_27", None, Some(500))]);
        assert_eq!(jobs[0].sizes(), vec![(1000, 500)]);
        assert_eq!(jobs[0].command(), "ferry gmid --flavour nfet_01v8_lvt --corner tt_27 --length 0.5");
        assert_eq!(plan(None, Some("ss_85"), None, Some("0.50")).unwrap().len(), 3);
        let whole = plan(Some("nfet_03v3_nvt"), Some("ff_m40"), None, None).unwrap();
        assert_eq!(whole[0].command(), "ferry gmid --flavour nfet_03v3_nvt --corner ff_m40");
        assert_eq!(whole[0].sizes(), vec![(420, 500), (1000, 500), (1000, 900)]);

        let text = plan(Some("nfet_05v0"), None, None, None).unwrap_err().to_string();
        assert!(text.contains("unknown flavour nfet_05v0"), "{text}");
        let text = plan(None, Some("tt_25"), None, None).unwrap_err().to_string();
        assert!(text.contains("unknown corner tt_25"), "{text}");
        let text = plan(Some("nfet_03v3_nvt"), None, None, Some("0.15")).unwrap_err().to_string();
        assert!(text.contains("not swept for nfet_03v3_nvt") && text.contains("0.5, 0.9"), "{text}");
        assert!(plan(None, None, None, Some("0.15")).is_err());
        assert!(plan(None, None, None, Some("half")).is_err());
        assert!(plan(Some("nfet_01v8"), None, None, Some("0.5000001")).is_err());
    }

    #[test]
    fn plan_slices_by_width() {
        let jobs = plan(Some("nfet_01v8"), Some("tt_27"), Some("0.42"), None).unwrap();
        assert_eq!(jobs[0].sizes(), vec![(420, 500), (420, 2000), (420, 4000)]);
        assert_eq!(jobs[0].command(), "ferry gmid --flavour nfet_01v8 --corner tt_27 --width 0.42");
        let jobs = plan(Some("nfet_01v8_lvt"), Some("tt_27"), Some("0.55"), Some("0.15")).unwrap();
        assert_eq!(jobs, vec![job(Flavour::LowVt, "tt_27", Some(550), Some(150))]);
        assert_eq!(jobs[0].sizes(), vec![(550, 150)]);
        assert_eq!(
            jobs[0].command(),
            "ferry gmid --flavour nfet_01v8_lvt --corner tt_27 --width 0.55 --length 0.15"
        );
        assert_eq!(plan(None, None, Some("1"), None).unwrap().len(), 45);
        let text = plan(None, Some("ss_85"), Some("0.42"), Some("0.5")).unwrap_err().to_string();
        assert!(text.contains("not swept at width 0.42 um for nfet_01v8_lvt"), "{text}");

        let text = plan(Some("nfet_01v8_lvt"), None, Some("0.5"), None).unwrap_err().to_string();
        assert!(text.contains("width 0.5 um is not swept for nfet_01v8_lvt (0.42, 0.55, 1 um)"), "{text}");
        let text = plan(Some("nfet_01v8_lvt"), None, Some("0.42"), Some("0.5")).unwrap_err().to_string();
        assert!(text.contains("length 0.5 um is not swept at width 0.42 um for nfet_01v8_lvt (0.15 um)"), "{text}");
        let text = plan(None, None, Some("narrow"), None).unwrap_err().to_string();
        assert!(text.contains("width narrow is not a number of um"), "{text}");
        assert!(plan(None, None, Some("0.4200001"), None).is_err());
    }

    #[test]
    fn rows_in_any_order_come_out_sorted() {
        let job = job(Flavour::Regular, "tt_27", None, None);
        let mut lines = rows_text(&job);
        assert_eq!(parse(&lines, &job).unwrap(), 12 * 6 * 2 * 27);
        lines.reverse();
        let text = format!("{}\nend\n", lines.join("\n"));
        let rows = parse_rows(&text, &job).unwrap();
        assert_eq!(rows[0].0, (420, 500, 50, 0, 200));
        assert_eq!(rows[1].0, (420, 500, 50, 0, 250));
        assert_eq!(rows[6 * 2 * 27].0, (420, 2000, 50, 0, 200));
        assert_eq!(rows[rows.len() - 1].0, (1000, 8000, 1600, 1000, 1500));
    }

    #[test]
    fn garbled_or_missing_rows_fail() {
        let job = job(Flavour::Native, "tt_27", None, Some(500));
        let lines = rows_text(&job);

        let mut short = lines.clone();
        short.remove(80);
        let text = parse(&short, &job).unwrap_err().to_string();
        assert!(text.contains("no row at w 0.42 um, l 0.5 um, vds 0.05 V, vsb 0.9 V, vgs 0.35 V"), "{text}");

        let mut repeated = lines.clone();
        repeated.push(lines[3].clone());
        assert!(parse(&repeated, &job).unwrap_err().to_string().contains("repeats"));

        for (from, to) in [("row 1000_500", "row 1000_700"), ("row 420_500", "row 550_500")] {
            let mut extra = lines.clone();
            let index = lines.iter().position(|line| line.starts_with(from)).unwrap();
            extra.push(lines[index].replace(from, to));
            assert!(parse(&extra, &job).unwrap_err().to_string().contains("outside the grid"), "{to}");
        }

        // rows alternate between the two fingers, 0.42 um first
        let edits = [
            (7, "E-5", "E-5 1"),
            (8, "row", "raw"),
            (19, " 0.4 ", " 0.4x "),
            (10, "3.4E-5", "nan"),
            (23, " 0.5 ", " 0.5004 "),
            (12, "_500 0.05", "_500 nan"),
            (13, "row 1000_500", "row 1000x500"),
            (14, "row 420_500", "row 420_"),
            (15, "row 1000_500", "row _500"),
            (17, "row 1000_500", "row 1e3_500"),
            (18, "row 420_500", "row 500"),
        ];
        for (index, from, to) in edits {
            let mut garbled = lines.clone();
            garbled[index] = garbled[index].replacen(from, to, 1);
            assert_ne!(garbled[index], lines[index], "{from} is not on row {index}");
            let text = parse(&garbled, &job).unwrap_err().to_string();
            assert!(text.contains("garbled"), "{from} to {to}: {text}");
        }

        let text = format!("{}\n", lines.join("\n"));
        assert!(parse_rows(&text, &job).unwrap_err().to_string().contains("end line"));
        let text = format!("{}\nend\n{}\n", lines.join("\n"), lines[0]);
        assert!(parse_rows(&text, &job).unwrap_err().to_string().contains("follows the end"));
    }

    #[test]
    fn figures_turn_signs_and_add_overlaps() {
        let values = figures(&raw_row(), 1000);
        assert!((values[1] - 1.7e-4 / 3.4e-5).abs() < 1e-12);
        assert!((values[4] - (2.6e-15 + 2.5e-16 + 2.4e-16 + 5e-21)).abs() < 1e-27);
        assert!((values[5] - (2.4e-15 + 2.5e-16)).abs() < 1e-27);
        assert!((values[6] - (2.3e-18 + 2.4e-16)).abs() < 1e-27);

        // per um of a narrow finger, ratios and voltages unchanged
        let narrow = figures(&raw_row(), 420);
        for i in [0, 4, 5, 6, 9, 10] {
            assert!((narrow[i] * 0.42 - values[i]).abs() <= 1e-12 * values[i].abs(), "column {i}");
        }
        for i in [1, 2, 3, 7, 8] {
            assert_eq!(narrow[i], values[i], "column {i}");
        }
    }

    #[test]
    fn zero_current_writes_no_table() {
        let job = job(Flavour::LowVt, "tt_27", None, Some(500));
        let mut raw = raw_row();
        raw[0] = 0.0;
        let rows = vec![((1000, 500, 100, 0, 0), raw)];
        let text = table_text(&job, &rows, Path::new("x.tsv")).unwrap_err().to_string();
        assert!(text.contains("gm_id is not finite at w 1 um, l 0.5 um, vds 0.1 V, vsb 0 V, vgs 0 V"), "{text}");
    }

    /// One row of table text for a raw row, its words by column name.
    fn one_row(corner_name: &str, raw: [f64; RAW_VALUES]) -> Result<(String, Vec<String>), Error> {
        let job = job(Flavour::LowVt, corner_name, None, Some(500));
        let rows = vec![((1000, 500, 100, 1500, 200), raw)];
        let text = table_text(&job, &rows, Path::new("x.tsv"))?;
        let last = text.lines().last().unwrap().split_whitespace().map(String::from).collect();
        Ok((text, last))
    }

    fn word(words: &[String], column: &str) -> String {
        words[COLUMNS.iter().position(|&c| c == column).unwrap()].clone()
    }

    #[test]
    fn kit_values_past_a_bound_are_written_as_na() {
        let (text, words) = one_row("tt_27", raw_row()).unwrap();
        assert!(!words.contains(&NOT_AVAILABLE.to_string()) && !text.contains("reads na"), "{text}");
        assert_eq!(word(&words, "gmb_gm"), "0.16471");

        // gmbs, sid_1k and sid_1m: index in the raw row, column, note
        let cases = [
            (3, "gmb_gm", "# gmb_gm reads na in 1 row, where the model gives it below 0"),
            (12, "sid_1k_w", "# sid_1k_w reads na in 1 row, where the model gives it at or below 0"),
            (13, "sid_1m_w", "# sid_1m_w reads na in 1 row, where the model gives it at or below 0"),
        ];
        for (index, column, note) in cases {
            for value in [-1e-30, -3.7e-25] {
                let mut raw = raw_row();
                raw[index] = value;
                let (text, words) = one_row("tt_27", raw).unwrap();
                assert_eq!(word(&words, column), NOT_AVAILABLE, "{column} of {value}");
                assert_eq!(words.iter().filter(|w| *w == NOT_AVAILABLE).count(), 1, "{text}");
                let lines: Vec<&str> = text.lines().collect();
                assert_eq!(lines[4], note);
                assert_eq!(lines[5], COLUMNS.join(" "));
            }
        }

        let mut raw = raw_row();
        raw[13] = 0.0;
        assert_eq!(word(&one_row("tt_27", raw).unwrap().1, "sid_1m_w"), NOT_AVAILABLE);
        raw[13] = 1e-40;
        assert_eq!(word(&one_row("tt_27", raw).unwrap().1, "sid_1m_w"), "1e-40");
        raw[3] = 0.0;
        assert_eq!(word(&one_row("tt_27", raw).unwrap().1, "gmb_gm"), "0");
    }

    #[test]
    fn values_past_a_bound_elsewhere_write_no_table() {
        let with = |index: usize, value: f64| {
            let mut raw = raw_row();
            raw[index] = value;
            raw
        };
        let past = |index: usize, value: f64, corner_name: &str| {
            one_row(corner_name, with(index, value)).unwrap_err().to_string()
        };
        let at = "at w 1 um, l 0.5 um, vds 0.1 V, vsb 1.5 V, vgs 0.2 V, so no table is written";

        // gm of q/kT times 1.001 and 0.999 of the row's current
        for (corner_name, celsius) in [("tt_27", 27.0), ("ss_m40", -40.0)] {
            let limit = crate::gmid::gm_id_limit(celsius);
            let text = past(1, 3.4e-5 * limit * 1.001, corner_name);
            assert!(text.contains("gm_id of") && text.contains("above q/kT") && text.contains(at), "{text}");
            assert!(one_row(corner_name, with(1, 3.4e-5 * limit * 0.999)).is_ok());
        }

        for (index, value, wanted) in [
            (0, -3.4e-5, "id_w of"),
            (2, -1e-12, "gds_id of"),
            (4, -3e-15, "cgg_w of"),
            (5, 3e-16, "cgs_w of"),
            (6, 3e-16, "cgd_w of"),
        ] {
            let text = past(index, value, "tt_27");
            assert!(text.contains(wanted) && text.contains(at), "{text}");
        }
    }

    #[test]
    fn five_significant_digits() {
        for (value, text) in [
            (3.435614e-5, "3.4356e-5"),
            (0.531757, "0.53176"),
            (-2.35584e-15, "-2.3558e-15"),
            (24.99996, "25"),
            (24.9994, "24.999"),
            (12345.7, "12346"),
            (123456.7, "1.2346e5"),
            (0.0001, "0.0001"),
            (0.00001234567, "1.2346e-5"),
            (0.5, "0.5"),
            (0.0, "0"),
            (9.99996e-5, "0.0001"),
        ] {
            assert_eq!(significant(value), text, "{value}");
            let back: f64 = significant(value).parse().unwrap();
            assert!((back - value).abs() <= 5e-5 * value.abs(), "{value}");
        }
    }
}
