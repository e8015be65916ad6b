// ----------------------------------------------------------------------------
// gmid.rs : gm/ID tables and their interpolation
// ----------------------------------------------------------------------------

pub mod sweep;

use std::fs;
use std::path::{Path, PathBuf};

use crate::models::Flavour;
use crate::Error;

/// Corners of the specification, each a process section and a temperature.
pub const CORNERS: [&str; 15] = [
    "tt_m40", "tt_27", "tt_85",
    "ss_m40", "ss_27", "ss_85",
    "ff_m40", "ff_27", "ff_85",
    "sf_m40", "sf_27", "sf_85",
    "fs_m40", "fs_27", "fs_85",
];

/// Columns of a table, the finger's size and its bias first.
pub const COLUMNS: [&str; 16] = [
    "w_um", "l_um", "vds_v", "vsb_v", "vgs_v",
    "id_w", "gm_id", "gds_id", "gmb_gm",
    "cgg_w", "cgs_w", "cgd_w",
    "vth_v", "vdsat_v",
    "sid_1k_w", "sid_1m_w",
];

const COORDINATES: usize = 5;
const QUANTITIES: usize = COLUMNS.len() - COORDINATES;

/// Widths and lengths match within this many um, voltages within this
/// many V.
const SIZE_TOLERANCE: f64 = 1e-9;
const VOLTAGE_TOLERANCE: f64 = 1e-9;

// ----------------------------------------------------------------------------
// Physical bounds
// ----------------------------------------------------------------------------

/// Boltzmann's constant over the elementary charge, in V/K.
const K_OVER_Q: f64 = 1.380649e-23 / 1.602176634e-19;

/// Word that stands for a cell whose model value breaks its column's bound.
pub const NOT_AVAILABLE: &str = "na";

/// Columns that may read na. The kit's models give a slightly negative
/// gmb/gm deep off at high VSB, and a negative channel thermal noise in the
/// native device's linear region. Such a cell is kept out of every lookup
/// instead of being rounded to a legal number.
pub const MAY_BE_NOT_AVAILABLE: [&str; 3] = ["gmb_gm", "sid_1k_w", "sid_1m_w"];

/// Highest gm/ID that a MOSFET reaches at a temperature, q/(kT), in /V.
pub fn gm_id_limit(celsius: f64) -> f64 {
    1.0 / (K_OVER_Q * (celsius + 273.15))
}

/// Temperature of the corner that a table's file name ends in, such as
/// nfet_01v8_tt_m40.tsv.
pub fn celsius_of(source: &str) -> Option<f64> {
    let stem = Path::new(source).file_stem()?.to_str()?;
    CORNERS
        .iter()
        .find(|&&corner| stem == corner || stem.ends_with(&format!("_{corner}")))
        .and_then(|corner| sweep::corner(corner))
        .map(|corner| corner.temperature.into())
}

/// Why `value` breaks the bound of column `column` (a name of COLUMNS) at
/// `celsius`, if it does.
pub fn unphysical(column: &str, value: f64, celsius: f64) -> Option<String> {
    let limit = gm_id_limit(celsius);
    let reason = match column {
        "id_w" if value <= 0.0 => format!("id_w of {value:e} A/um is not positive"),
        "gm_id" if value > limit => {
            format!("gm_id of {value} /V is above q/kT, {limit:.3} /V at {celsius} C")
        }
        "gds_id" if value < 0.0 => format!("gds_id of {value:e} /V is negative"),
        "gmb_gm" if value < 0.0 => format!("gmb_gm of {value:e} is negative"),
        "cgg_w" | "cgs_w" | "cgd_w" if value < 0.0 => format!("{column} of {value:e} F/um is negative"),
        "sid_1k_w" | "sid_1m_w" if value <= 0.0 => format!("{column} of {value:e} A^2/Hz/um is not positive"),
        _ => return None,
    };
    Some(reason)
}

/// The flavour as tables name it, the model without the kit's prefix.
pub fn flavour_name(flavour: Flavour) -> &'static str {
    match flavour {
        Flavour::Regular => "nfet_01v8",
        Flavour::LowVt => "nfet_01v8_lvt",
        Flavour::Native => "nfet_03v3_nvt",
    }
}

pub fn flavour_by_name(name: &str) -> Option<Flavour> {
    Flavour::ALL.into_iter().find(|&f| flavour_name(f) == name)
}

/// File of one flavour at one corner, such as nfet_01v8_lvt_tt_27.tsv.
pub fn table_path(folder: &Path, flavour: Flavour, corner: &str) -> PathBuf {
    folder.join(format!("{}_{corner}.tsv", flavour_name(flavour)))
}

// ----------------------------------------------------------------------------
// Point
// ----------------------------------------------------------------------------

/// Small-signal figures of one finger at one bias, per um of width where
/// the name ends in _w.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub id_w: f64,
    pub gm_id: f64,
    pub gds_id: f64,
    pub gmb_gm: f64,
    pub cgg_w: f64,
    pub cgs_w: f64,
    pub cgd_w: f64,
    pub vth: f64,
    pub vdsat: f64,
    pub sid_1k_w: f64,
    pub sid_1m_w: f64,
}

impl Point {
    fn from_values(v: &[f64; QUANTITIES]) -> Point {
        Point {
            id_w: v[0],
            gm_id: v[1],
            gds_id: v[2],
            gmb_gm: v[3],
            cgg_w: v[4],
            cgs_w: v[5],
            cgd_w: v[6],
            vth: v[7],
            vdsat: v[8],
            sid_1k_w: v[9],
            sid_1m_w: v[10],
        }
    }

    /// Values in the order of COLUMNS after the coordinates.
    pub fn values(&self) -> [f64; QUANTITIES] {
        [
            self.id_w, self.gm_id, self.gds_id, self.gmb_gm,
            self.cgg_w, self.cgs_w, self.cgd_w,
            self.vth, self.vdsat,
            self.sid_1k_w, self.sid_1m_w,
        ]
    }
}

/// Quantities that change by decades across the grid: the current and
/// the noise densities, mixed on a log scale.
const GEOMETRIC: [usize; 3] = [0, 9, 10];

/// a at t = 0 and b at t = 1, exactly at both ends. The current and the
/// noise mix geometrically where both ends are positive, because in weak
/// inversion they rise by a decade every 70 to 90 mV, and a straight line
/// between grid points would overstate them many times over.
fn mix(a: &[f64; QUANTITIES], b: &[f64; QUANTITIES], t: f64) -> [f64; QUANTITIES] {
    std::array::from_fn(|i| {
        if t == 0.0 {
            a[i]
        } else if t == 1.0 {
            b[i]
        } else if GEOMETRIC.contains(&i) && a[i] > 0.0 && b[i] > 0.0 {
            a[i].powf(1.0 - t) * b[i].powf(t)
        } else {
            a[i] * (1.0 - t) + b[i] * t
        }
    })
}

// ----------------------------------------------------------------------------
// Table
// ----------------------------------------------------------------------------

/// One flavour at one corner: fingers of several widths and lengths, each
/// on the full grid of VDS, VSB and VGS.
#[derive(Clone, Debug)]
pub struct Table {
    source: String,
    sizes: Vec<(f64, f64)>,
    lines: Vec<usize>,
    vds: Vec<f64>,
    vsb: Vec<f64>,
    vgs: Vec<f64>,
    values: Vec<[f64; QUANTITIES]>,
}

/// A position on one voltage axis: the grid points below and above and the
/// weight of the upper one.
#[derive(Clone, Copy, Debug)]
struct Bracket {
    low: usize,
    high: usize,
    t: f64,
}

fn um_list(values: &[f64]) -> String {
    values.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(", ")
}

impl Table {
    pub fn load(path: &Path) -> Result<Table, Error> {
        let source = path.display().to_string();
        let text = fs::read_to_string(path)
            .map_err(|err| Error::Table(format!("gm/ID table {source}: {err}")))?;
        Table::parse(&text, &source)
    }

    pub fn open(folder: &Path, flavour: Flavour, corner: &str) -> Result<Table, Error> {
        if !CORNERS.contains(&corner) {
            return Err(Error::Table(format!(
                "unknown corner {corner}: the corners are {}",
                CORNERS.join(", ")
            )));
        }
        Table::load(&table_path(folder, flavour, corner))
    }

    /// A table from its text; `source` names it in errors.
    pub fn parse(text: &str, source: &str) -> Result<Table, Error> {
        let fail = |line: usize, message: String| Error::Table(format!("gm/ID table {source}: line {line}: {message}"));
        let celsius = celsius_of(source).ok_or_else(|| {
            Error::Table(format!(
                "gm/ID table {source}: the name ends in no corner ({}), so its temperature is unknown",
                CORNERS.join(", ")
            ))
        })?;

        // header
        let mut lines = text
            .lines()
            .enumerate()
            .map(|(index, line)| (index + 1, line.trim()))
            .filter(|(_, line)| !line.is_empty() && !line.starts_with('#'));
        let Some((number, header)) = lines.next() else {
            return Err(Error::Table(format!("gm/ID table {source}: no header line")));
        };
        let names: Vec<&str> = header.split_whitespace().collect();
        if let Some(missing) = COLUMNS.iter().find(|column| !names.contains(column)) {
            return Err(fail(number, format!("column {missing} is missing from the header")));
        }
        if names != COLUMNS {
            return Err(fail(
                number,
                format!("the header must read {}, and reads {}", COLUMNS.join(" "), names.join(" ")),
            ));
        }

        // rows
        let mut rows: Vec<(usize, [f64; COLUMNS.len()])> = Vec::new();
        for (number, line) in lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != COLUMNS.len() {
                return Err(fail(number, format!("{} values where the header has {}", words.len(), COLUMNS.len())));
            }
            let mut row = [0.0; COLUMNS.len()];
            for ((value, word), column) in row.iter_mut().zip(&words).zip(COLUMNS) {
                // na is held as NaN, which the reader never accepts from a table
                if *word == NOT_AVAILABLE {
                    if !MAY_BE_NOT_AVAILABLE.contains(&column) {
                        let columns = MAY_BE_NOT_AVAILABLE.join(", ");
                        return Err(fail(number, format!("{column} reads na, which only {columns} may")));
                    }
                    *value = f64::NAN;
                    continue;
                }
                *value = word
                    .parse::<f64>()
                    .ok()
                    .filter(|v| v.is_finite())
                    .ok_or_else(|| fail(number, format!("{column} of {word} is not a finite number")))?;
                if let Some(reason) = unphysical(column, *value, celsius) {
                    return Err(fail(number, reason));
                }
            }
            if let Some((_, previous)) = rows.last() {
                if previous[..COORDINATES] >= row[..COORDINATES] {
                    let message = "rows are not sorted by w, l, vds, vsb and vgs, or one is repeated";
                    return Err(fail(number, message.to_string()));
                }
            }
            rows.push((number, row));
        }
        if rows.is_empty() {
            return Err(Error::Table(format!("gm/ID table {source}: no rows")));
        }

        // grid
        let axis = |column: usize| {
            let mut values: Vec<f64> = rows.iter().map(|(_, row)| row[column]).collect();
            values.sort_by(f64::total_cmp);
            values.dedup();
            values
        };
        let mut sizes: Vec<(f64, f64)> = rows.iter().map(|(_, row)| (row[0], row[1])).collect();
        sizes.dedup();
        let (vds, vsb, vgs) = (axis(2), axis(3), axis(4));
        let mut expected = Vec::with_capacity(rows.len());
        for &(w, l) in &sizes {
            for &d in &vds {
                for &s in &vsb {
                    for &g in &vgs {
                        expected.push([w, l, d, s, g]);
                    }
                }
            }
        }
        for (index, coordinates) in expected.iter().enumerate() {
            let found = rows.get(index).map(|(_, row)| &row[..COORDINATES]);
            if found != Some(&coordinates[..]) {
                let [w, l, d, s, g] = *coordinates;
                return Err(Error::Table(format!(
                    "gm/ID table {source}: the grid has no row at w {w} um, l {l} um, vds {d} V, vsb {s} V, vgs {g} V"
                )));
            }
        }
        let values: Vec<[f64; QUANTITIES]> = rows
            .iter()
            .map(|(_, row)| std::array::from_fn(|i| row[COORDINATES + i]))
            .collect();
        let lines = rows.iter().map(|&(number, _)| number).collect();
        let table = Table { source: source.to_string(), sizes, lines, vds, vsb, vgs, values };

        // drain current rising with VGS
        for size in 0..table.sizes.len() {
            for di in 0..table.vds.len() {
                for si in 0..table.vsb.len() {
                    for gi in 1..table.vgs.len() {
                        let below = table.values[table.index(size, di, si, gi - 1)][0];
                        let here = table.values[table.index(size, di, si, gi)][0];
                        if here <= below {
                            let (number, _) = rows[table.index(size, di, si, gi)];
                            return Err(fail(
                                number,
                                format!("id_w of {here:e} A/um does not rise from {below:e} A/um one VGS step lower"),
                            ));
                        }
                    }
                }
            }
        }
        Ok(table)
    }

    /// Finger widths and lengths in um, in the order of the rows.
    pub fn sizes(&self) -> &[(f64, f64)] {
        &self.sizes
    }

    /// Finger widths in um.
    pub fn widths(&self) -> Vec<f64> {
        let mut widths: Vec<f64> = self.sizes.iter().map(|&(w, _)| w).collect();
        widths.dedup();
        widths
    }

    /// Lengths in um swept at width `w`, none if it is not one of the
    /// table's widths.
    pub fn lengths(&self, w: f64) -> Vec<f64> {
        self.sizes
            .iter()
            .filter(|&&(width, _)| (width - w).abs() <= SIZE_TOLERANCE)
            .map(|&(_, l)| l)
            .collect()
    }

    pub fn vds_values(&self) -> &[f64] {
        &self.vds
    }

    pub fn vsb_values(&self) -> &[f64] {
        &self.vsb
    }

    pub fn vgs_values(&self) -> &[f64] {
        &self.vgs
    }

    fn index(&self, size: usize, vds: usize, vsb: usize, vgs: usize) -> usize {
        ((size * self.vds.len() + vds) * self.vsb.len() + vsb) * self.vgs.len() + vgs
    }

    fn size_index(&self, w: f64, l: f64) -> Result<usize, Error> {
        let lengths = self.lengths(w);
        if lengths.is_empty() {
            return Err(Error::Table(format!(
                "gm/ID table {}: width {w} um is not one of its widths ({} um)",
                self.source,
                um_list(&self.widths())
            )));
        }
        self.sizes
            .iter()
            .position(|&(width, length)| {
                (width - w).abs() <= SIZE_TOLERANCE && (length - l).abs() <= SIZE_TOLERANCE
            })
            .ok_or_else(|| {
                Error::Table(format!(
                    "gm/ID table {}: length {l} um is not one of its lengths at width {w} um ({} um)",
                    self.source,
                    um_list(&lengths)
                ))
            })
    }

    fn bracket(&self, axis: &[f64], x: f64, name: &str) -> Result<Bracket, Error> {
        let first = axis[0];
        let last = axis[axis.len() - 1];
        if !(x >= first - VOLTAGE_TOLERANCE && x <= last + VOLTAGE_TOLERANCE) {
            return Err(Error::Table(format!(
                "gm/ID table {}: {name} of {x} V lies outside its {first} to {last} V",
                self.source
            )));
        }
        if axis.len() == 1 {
            return Ok(Bracket { low: 0, high: 0, t: 0.0 });
        }
        let low = axis[1..axis.len() - 1].iter().take_while(|&&a| a <= x).count();
        let t = ((x - axis[low]) / (axis[low + 1] - axis[low])).clamp(0.0, 1.0);
        Ok(Bracket { low, high: low + 1, t })
    }

    /// Values of one finger, mixed over VDS and VSB, at grid step `vgs`.
    fn mixed(&self, size: usize, vds: Bracket, vsb: Bracket, vgs: usize) -> [f64; QUANTITIES] {
        let at = |d: usize, s: usize| &self.values[self.index(size, d, s, vgs)];
        let low = mix(at(vds.low, vsb.low), at(vds.low, vsb.high), vsb.t);
        let high = mix(at(vds.high, vsb.low), at(vds.high, vsb.high), vsb.t);
        mix(&low, &high, vds.t)
    }

    /// The point of a finger of one of the table's widths and lengths,
    /// interpolated between grid points in VDS, VSB and VGS (see mix). A
    /// bias outside the grid is refused, and so is one that needs a cell
    /// reading na.
    pub fn at(&self, w: f64, l: f64, vds: f64, vsb: f64, vgs: f64) -> Result<Point, Error> {
        let size = self.size_index(w, l)?;
        let vds_bracket = self.bracket(&self.vds, vds, "vds")?;
        let vsb_bracket = self.bracket(&self.vsb, vsb, "vsb")?;
        let vgs_bracket = self.bracket(&self.vgs, vgs, "vgs")?;

        for index in self.used(size, [vds_bracket, vsb_bracket, vgs_bracket]) {
            if let Some(quantity) = self.values[index].iter().position(|v| v.is_nan()) {
                let [vds, vsb, vgs] = [vds, vsb, vgs].map(sweep::significant);
                return Err(Error::Table(format!(
                    "gm/ID table {}: line {}: {} reads na, and the point at w {w} um, l {l} um, \
                     vds {vds} V, vsb {vsb} V, vgs {vgs} V needs it",
                    self.source,
                    self.lines[index],
                    COLUMNS[COORDINATES + quantity]
                )));
            }
        }

        let low = self.mixed(size, vds_bracket, vsb_bracket, vgs_bracket.low);
        let high = self.mixed(size, vds_bracket, vsb_bracket, vgs_bracket.high);
        Ok(Point::from_values(&mix(&low, &high, vgs_bracket.t)))
    }

    /// Rows that carry weight in a point between grid points. An end of a
    /// bracket whose weight is exactly zero does not count, as mix leaves it
    /// out.
    fn used(&self, size: usize, brackets: [Bracket; 3]) -> Vec<usize> {
        let ends = |b: Bracket| {
            let mut ends = Vec::new();
            if b.t < 1.0 {
                ends.push(b.low);
            }
            if b.t > 0.0 && b.high != b.low {
                ends.push(b.high);
            }
            ends
        };
        let [vds, vsb, vgs] = brackets.map(ends);
        let mut rows = Vec::new();
        for &d in &vds {
            for &s in &vsb {
                for &g in &vgs {
                    rows.push(self.index(size, d, s, g));
                }
            }
        }
        rows
    }

    /// The VGS at which the drain current per um reaches `id_w`, on the
    /// log scale between VGS steps that `at` uses, so that `at` gives `id_w`
    /// back.
    pub fn vgs_for_id_w(&self, w: f64, l: f64, vds: f64, vsb: f64, id_w: f64) -> Result<f64, Error> {
        let size = self.size_index(w, l)?;
        let vds_bracket = self.bracket(&self.vds, vds, "vds")?;
        let vsb_bracket = self.bracket(&self.vsb, vsb, "vsb")?;
        let currents: Vec<f64> = (0..self.vgs.len())
            .map(|g| self.mixed(size, vds_bracket, vsb_bracket, g)[0])
            .collect();

        let lowest = currents[0];
        let highest = currents[currents.len() - 1];
        if !(id_w >= lowest && id_w <= highest) {
            return Err(Error::Table(format!(
                "gm/ID table {}: id_w of {id_w:e} A/um lies outside the swept {lowest:e} to {highest:e} A/um \
                 at w {w} um, l {l} um, vds {vds} V, vsb {vsb} V",
                self.source
            )));
        }
        if currents.len() == 1 {
            return Ok(self.vgs[0]);
        }
        let low = currents[1..currents.len() - 1].iter().take_while(|&&c| c <= id_w).count();
        let t = ((id_w / currents[low]).ln() / (currents[low + 1] / currents[low]).ln()).clamp(0.0, 1.0);
        Ok(self.vgs[low] * (1.0 - t) + self.vgs[low + 1] * t)
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const SIZES: [(f64, f64); 3] = [(0.42, 0.5), (1.0, 0.5), (1.0, 1.0)];
    const VDS: [f64; 2] = [0.1, 0.9];
    const VSB: [f64; 2] = [0.0, 0.85];
    const VGS: [f64; 3] = [0.0, 0.5, 1.0];

    /// Figures linear in each voltage, so that trilinear interpolation is
    /// exact everywhere. Some rise and some fall along every axis, and the
    /// current and threshold differ between widths.
    fn figures(w: f64, l: f64, vds: f64, vsb: f64, vgs: f64) -> [f64; QUANTITIES] {
        [
            1e-6 * l * (0.5 + w) * (1.0 + 4.0 * vgs + 0.5 * vds - 0.25 * vsb),
            30.0 - 12.0 * vgs - vds + 2.0 * vsb,
            0.5 + 0.1 * vgs - 0.3 * vds + 0.05 * vsb,
            0.2 - 0.05 * vgs + 0.01 * vds - 0.04 * vsb,
            1e-15 * (1.0 + vgs + 0.1 * vds + 0.2 * vsb),
            1e-15 * (0.8 + 0.5 * vgs - 0.1 * vds),
            1e-16 * (2.5 - 0.2 * vgs - 0.3 * vds + 0.1 * vsb),
            0.4 + 0.1 * l - 0.05 * w + 0.2 * vsb - 0.02 * vds,
            0.05 + 0.3 * vgs + 0.01 * vds,
            1e-20 * (1.0 + 8.0 * vgs - vsb),
            1e-23 * (2.0 + 3.0 * vgs + vds),
        ]
    }

    fn row_text(w: f64, l: f64, vds: f64, vsb: f64, vgs: f64, values: &[f64]) -> String {
        let mut words = vec![w.to_string(), l.to_string(), vds.to_string(), vsb.to_string(), vgs.to_string()];
        words.extend(values.iter().map(|v| format!("{v:e}")));
        words.join(" ")
    }

    /// Rows of the test grid in table order, each size on the given axes.
    fn rows_on(sizes: &[(f64, f64)], vds_axis: &[f64], vsb_axis: &[f64], vgs_axis: &[f64]) -> Vec<String> {
        let mut rows = Vec::new();
        for &(w, l) in sizes {
            for &vds in vds_axis {
                for &vsb in vsb_axis {
                    for &vgs in vgs_axis {
                        rows.push(row_text(w, l, vds, vsb, vgs, &figures(w, l, vds, vsb, vgs)));
                    }
                }
            }
        }
        rows
    }

    fn grid_rows() -> Vec<String> {
        rows_on(&SIZES, &VDS, &VSB, &VGS)
    }

    /// Rows of one size on the test grid.
    const ROWS_PER_SIZE: usize = VDS.len() * VSB.len() * VGS.len();

    fn table_text(rows: &[String]) -> String {
        format!("# test table\n{}\n{}\n", COLUMNS.join(" "), rows.join("\n"))
    }

    /// A table written to its own file and loaded from there. Tests run in
    /// parallel and several load the same name, so every file is numbered.
    /// The name ends in the corner, which sets the temperature.
    fn load_at(name: &str, corner: &str, text: &str) -> Result<Table, Error> {
        static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let number = COUNT.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let folder = std::env::temp_dir().join(format!("ferry_gmid_{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let path = folder.join(format!("{name}_{number}_{corner}.tsv"));
        fs::write(&path, text).unwrap();
        let table = Table::load(&path);
        fs::remove_file(&path).unwrap();
        table
    }

    fn load(name: &str, text: &str) -> Result<Table, Error> {
        load_at(name, "tt_27", text)
    }

    /// Grid rows with one value replaced, by row and column name.
    fn rows_with(row: usize, column: &str, word: &str) -> Vec<String> {
        let mut rows = grid_rows();
        let mut words: Vec<String> = rows[row].split_whitespace().map(String::from).collect();
        words[COLUMNS.iter().position(|&c| c == column).unwrap()] = word.to_string();
        rows[row] = words.join(" ");
        rows
    }

    /// The refusal of a table with one value replaced, which must name the
    /// file and the line of the row.
    fn refused_value(corner: &str, row: usize, column: &str, word: &str) -> String {
        let text = message(load_at("value", corner, &table_text(&rows_with(row, column, word))));
        let line = format!("_{corner}.tsv: line {}: {column} of ", row + 3);
        assert!(text.contains("gm/ID table") && text.contains(&line), "{column} of {word}: {text}");
        text
    }

    fn accepted_value(corner: &str, row: usize, column: &str, word: &str) -> Table {
        load_at("value", corner, &table_text(&rows_with(row, column, word)))
            .unwrap_or_else(|e| panic!("{column} of {word} at {corner}: {e}"))
    }

    fn table() -> Table {
        load("grid", &table_text(&grid_rows())).unwrap()
    }

    fn message<T: std::fmt::Debug>(result: Result<T, Error>) -> String {
        result.expect_err("must be refused").to_string()
    }

    // ------------------------------------------------------------------------
    // Interpolation
    // ------------------------------------------------------------------------

    #[test]
    fn exact_at_grid_points() {
        let table = table();
        assert_eq!(table.sizes(), &SIZES);
        assert_eq!(table.widths(), vec![0.42, 1.0]);
        assert_eq!(table.lengths(0.42), vec![0.5]);
        assert_eq!(table.lengths(1.0), vec![0.5, 1.0]);
        assert!(table.lengths(0.5).is_empty());
        for (w, l) in SIZES {
            for vds in VDS {
                for vsb in VSB {
                    for vgs in VGS {
                        let point = table.at(w, l, vds, vsb, vgs).unwrap();
                        let text = row_text(w, l, vds, vsb, vgs, &point.values());
                        let wanted = row_text(w, l, vds, vsb, vgs, &figures(w, l, vds, vsb, vgs));
                        assert_eq!(text, wanted);
                    }
                }
            }
        }
    }

    #[test]
    fn linear_between_grid_points() {
        // the current and the noise mix on a log scale, the rest linearly
        let table = table();
        let biases = [(0.3, 0.0, 0.0), (0.1, 0.4, 0.0), (0.1, 0.0, 0.3), (0.5, 0.2, 0.75), (0.9, 0.85, 0.999)];
        for (w, l) in SIZES {
            for (vds, vsb, vgs) in biases {
                let point = table.at(w, l, vds, vsb, vgs).unwrap().values();
                let wanted = figures(w, l, vds, vsb, vgs);
                for (i, column) in COLUMNS[COORDINATES..].iter().enumerate() {
                    if GEOMETRIC.contains(&i) {
                        continue;
                    }
                    assert!((point[i] - wanted[i]).abs() <= 1e-12 * wanted[i].abs(), "{column} at w {w}, l {l}");
                }
            }
        }
    }

    #[test]
    fn rising_and_falling_figures_both_interpolate() {
        let table = table();
        let low = table.at(1.0, 0.5, 0.1, 0.0, 0.5).unwrap();
        let middle = table.at(1.0, 0.5, 0.1, 0.0, 0.75).unwrap();
        let high = table.at(1.0, 0.5, 0.1, 0.0, 1.0).unwrap();
        assert!(low.id_w < middle.id_w && middle.id_w < high.id_w);
        assert!(low.gm_id > middle.gm_id && middle.gm_id > high.gm_id);
        assert!((middle.id_w - (low.id_w * high.id_w).sqrt()).abs() < 1e-12 * middle.id_w);
        assert!((middle.gm_id - (low.gm_id + high.gm_id) / 2.0).abs() < 1e-12);
    }

    #[test]
    fn refused_just_past_each_edge() {
        let table = table();
        let step = 1e-6;
        let cases = [
            ("vds", (0.1 - step, 0.0, 0.5), (0.9 + step, 0.0, 0.5)),
            ("vsb", (0.5, -step, 0.5), (0.5, 0.85 + step, 0.5)),
            ("vgs", (0.5, 0.0, -step), (0.5, 0.0, 1.0 + step)),
        ];
        for (name, below, above) in cases {
            for (vds, vsb, vgs) in [below, above] {
                let text = message(table.at(1.0, 0.5, vds, vsb, vgs));
                assert!(text.contains(name) && text.contains("outside"), "{text}");
            }
        }
        for (vds, vsb, vgs) in [(0.1, 0.0, 0.0), (0.9, 0.85, 1.0)] {
            assert!(table.at(1.0, 0.5, vds, vsb, vgs).is_ok());
        }
    }

    #[test]
    fn length_not_in_the_table_is_refused() {
        let table = table();
        for l in [0.75, 0.5 + 1e-6, 0.15, 2.0] {
            let text = message(table.at(1.0, l, 0.1, 0.0, 0.5));
            assert!(text.contains(&format!("length {l} um is not one of its lengths at width 1 um (0.5, 1 um)")), "{text}");
            assert!(table.vgs_for_id_w(1.0, l, 0.1, 0.0, 1e-6).is_err());
        }
        let text = message(table.at(0.42, 1.0, 0.1, 0.0, 0.5));
        assert!(text.contains("length 1 um is not one of its lengths at width 0.42 um (0.5 um)"), "{text}");
        assert!(table.at(1.0, 1.0 + 1e-10, 0.1, 0.0, 0.5).is_ok());
    }

    #[test]
    fn width_not_in_the_table_is_refused() {
        let table = table();
        for w in [0.5, 0.42 + 1e-6, 0.55, 0.0, 2.0] {
            for text in [
                message(table.at(w, 0.5, 0.1, 0.0, 0.5)),
                message(table.vgs_for_id_w(w, 0.5, 0.1, 0.0, 1e-6)),
            ] {
                let wanted = format!("width {w} um is not one of its widths (0.42, 1 um)");
                assert!(text.contains(&wanted) && text.contains("grid_"), "{text}");
            }
        }
        assert!(table.at(0.42 + 1e-10, 0.5, 0.1, 0.0, 0.5).is_ok());
        assert!(table.at(1.0 - 1e-10, 1.0, 0.1, 0.0, 0.5).is_ok());
    }

    #[test]
    fn vgs_for_id_w_inverts_at() {
        let table = table();
        let biases = [(0.1, 0.0, 0.0), (0.1, 0.0, 0.25), (0.4, 0.6, 0.5), (0.9, 0.85, 0.8), (0.9, 0.85, 1.0)];
        for (w, l) in SIZES {
            for (vds, vsb, vgs) in biases {
                let id_w = table.at(w, l, vds, vsb, vgs).unwrap().id_w;
                let found = table.vgs_for_id_w(w, l, vds, vsb, id_w).unwrap();
                assert!((found - vgs).abs() < 1e-9, "vgs {vgs} found as {found} at w {w}, l {l}");
            }
        }
    }

    #[test]
    fn vgs_for_id_w_refuses_a_current_outside_the_sweep() {
        let table = table();
        let lowest = figures(0.42, 0.5, 0.1, 0.0, 0.0)[0];
        let highest = figures(0.42, 0.5, 0.1, 0.0, 1.0)[0];
        for id_w in [lowest * (1.0 - 1e-9), highest * (1.0 + 1e-9)] {
            let text = message(table.vgs_for_id_w(0.42, 0.5, 0.1, 0.0, id_w));
            assert!(text.contains("outside the swept") && text.contains("at w 0.42 um, l 0.5 um"), "{text}");
        }
        assert!(table.vgs_for_id_w(0.42, 0.5, 0.1, 0.0, lowest).is_ok());
        assert!(table.vgs_for_id_w(0.42, 0.5, 0.1, 0.0, highest).is_ok());
        assert!(message(table.vgs_for_id_w(0.42, 0.5, 0.95, 0.0, lowest)).contains("vds"));
        assert!(message(table.vgs_for_id_w(0.42, 0.5, 0.1, -0.1, lowest)).contains("vsb"));
    }

    // ------------------------------------------------------------------------
    // Refused tables
    // ------------------------------------------------------------------------

    #[test]
    fn garbled_line_is_refused() {
        let mut rows = grid_rows();
        rows[5] = rows[5].replacen(' ', " x", 6);
        assert!(message(load("garbled", &table_text(&rows))).contains("line 8"));

        let mut rows = grid_rows();
        let words: Vec<&str> = rows[3].split_whitespace().collect();
        rows[3] = words[..words.len() - 1].join(" ");
        let text = message(load("short", &table_text(&rows)));
        assert!(text.contains("line 6") && text.contains("15 values"), "{text}");

        let text = message(load("empty", "# nothing\n"));
        assert!(text.contains("no header"), "{text}");
        let text = message(load("no_rows", &table_text(&[])));
        assert!(text.contains("no rows"), "{text}");
    }

    #[test]
    fn garbled_width_is_refused() {
        for word in ["0.42x", "0,42", "w", "nan", "inf", "-"] {
            let mut rows = grid_rows();
            let mut words: Vec<String> = rows[4].split_whitespace().map(String::from).collect();
            words[0] = word.to_string();
            rows[4] = words.join(" ");
            let text = message(load("width", &table_text(&rows)));
            let wanted = format!("line 7: w_um of {word} is not a finite number");
            assert!(text.contains(&wanted), "{word}: {text}");
        }
    }

    #[test]
    fn missing_column_is_refused() {
        let rows = grid_rows();
        for column in ["w_um", "cgd_w"] {
            let header = COLUMNS.iter().filter(|&&c| c != column).copied().collect::<Vec<_>>().join(" ");
            let text = message(load("missing", &format!("{header}\n{}\n", rows.join("\n"))));
            assert!(text.contains(&format!("column {column} is missing")), "{text}");
        }

        for (a, b) in [(6, 7), (0, 1)] {
            let mut swapped = COLUMNS;
            swapped.swap(a, b);
            let text = message(load("swapped", &format!("{}\n{}\n", swapped.join(" "), rows.join("\n"))));
            assert!(text.contains("header must read"), "{text}");
        }
    }

    #[test]
    fn not_a_number_is_refused() {
        for word in ["NaN", "inf", "-inf", "nan"] {
            let mut rows = grid_rows();
            let mut words: Vec<String> = rows[7].split_whitespace().map(String::from).collect();
            words[10] = word.to_string();
            rows[7] = words.join(" ");
            let text = message(load("nan", &table_text(&rows)));
            assert!(text.contains("cgs_w") && text.contains("not a finite number"), "{word}: {text}");
        }
    }

    #[test]
    fn unsorted_or_repeated_rows_are_refused() {
        let mut rows = grid_rows();
        rows.swap(1, 2);
        assert!(message(load("unsorted", &table_text(&rows))).contains("not sorted"));

        let mut rows = grid_rows();
        rows.swap(0, 3);
        assert!(message(load("unsorted_vsb", &table_text(&rows))).contains("not sorted"));

        // the widest finger's rows ahead of the narrow ones
        let mut rows = grid_rows();
        rows.rotate_left(ROWS_PER_SIZE);
        assert!(message(load("unsorted_width", &table_text(&rows))).contains("not sorted"));

        let mut rows = grid_rows();
        let repeated = rows[4].clone();
        rows.insert(4, repeated);
        assert!(message(load("repeated", &table_text(&rows))).contains("not sorted"));
    }

    #[test]
    fn gappy_grid_is_refused() {
        for gap in [0, 4, 13, 23, 30, 35] {
            let mut rows = grid_rows();
            rows.remove(gap);
            let text = message(load("gap", &table_text(&rows)));
            assert!(text.contains("the grid has no row"), "row {gap}: {text}");
        }
    }

    #[test]
    fn ragged_width_is_refused() {
        // the narrow finger without the top VGS step
        let mut rows = rows_on(&SIZES[..1], &VDS, &VSB, &VGS[..2]);
        rows.extend(rows_on(&SIZES[1..], &VDS, &VSB, &VGS));
        let text = message(load("ragged_vgs", &table_text(&rows)));
        assert!(text.contains("the grid has no row at w 0.42 um, l 0.5 um, vds 0.1 V, vsb 0 V, vgs 1 V"), "{text}");

        // the narrow finger with a VSB step of its own
        let mut rows = rows_on(&SIZES[..1], &VDS, &[0.0, 0.4, 0.85], &VGS);
        rows.extend(rows_on(&SIZES[1..], &VDS, &VSB, &VGS));
        let text = message(load("ragged_vsb", &table_text(&rows)));
        assert!(text.contains("the grid has no row at w 1 um, l 0.5 um, vds 0.1 V, vsb 0.4 V, vgs 0 V"), "{text}");

        // the wide finger at its longer length without the high VDS
        let mut rows = rows_on(&SIZES[..2], &VDS, &VSB, &VGS);
        rows.extend(rows_on(&SIZES[2..], &VDS[..1], &VSB, &VGS));
        let text = message(load("ragged_vds", &table_text(&rows)));
        assert!(text.contains("the grid has no row at w 1 um, l 1 um, vds 0.9 V, vsb 0 V, vgs 0 V"), "{text}");
    }

    #[test]
    fn falling_drain_current_is_refused() {
        // Row 1 set below row 0, above row 2, equal to row 0, and row 2 set
        // below row 1, in the narrow finger and then in the next one.
        for (first, (w, l)) in [(0, SIZES[0]), (ROWS_PER_SIZE, SIZES[1])] {
            let current = |vgs| figures(w, l, 0.1, 0.0, vgs)[0];
            let cases = [
                (1, current(0.0) * 0.9, 1),
                (1, current(1.0) * 1.1, 2),
                (1, current(0.0), 1),
                (2, current(0.5) * 0.9, 2),
            ];
            for (row, id_w, refused) in cases {
                let mut rows = grid_rows();
                let mut words: Vec<String> = rows[first + row].split_whitespace().map(String::from).collect();
                words[COORDINATES] = format!("{id_w:e}");
                rows[first + row] = words.join(" ");
                let text = message(load("falling", &table_text(&rows)));
                let line = format!("line {}", first + refused + 3);
                assert!(text.contains("does not rise") && text.contains(&line), "row {row}: {text}");
            }
        }
    }

    // ------------------------------------------------------------------------
    // Physical bounds
    // ------------------------------------------------------------------------

    #[test]
    fn gm_id_limit_follows_the_corner_temperature() {
        assert!((gm_id_limit(27.0) - 38.66).abs() < 0.01, "{}", gm_id_limit(27.0));
        assert!((gm_id_limit(-40.0) - 49.77).abs() < 0.01, "{}", gm_id_limit(-40.0));
        assert!((gm_id_limit(85.0) - 32.40).abs() < 0.01, "{}", gm_id_limit(85.0));
        for (source, celsius) in [
            ("nfet_01v8_tt_27.tsv", Some(27.0)),
            ("data/gmid/nfet_01v8_lvt_ss_m40.tsv", Some(-40.0)),
            ("nfet_03v3_nvt_ff_85.tsv", Some(85.0)),
            ("fs_85", Some(85.0)),
            ("nfet_01v8_tt_25.tsv", None),
            ("nfet_01v8_tt_m27.tsv", None),
            ("nfet_01v8_xtt_27.tsv", None),
            ("grid.tsv", None),
            ("", None),
        ] {
            assert_eq!(celsius_of(source), celsius, "{source}");
        }
    }

    #[test]
    fn table_named_without_a_corner_is_refused() {
        let text = table_text(&grid_rows());
        let error = Table::parse(&text, "grid.tsv").unwrap_err().to_string();
        assert!(error.contains("grid.tsv") && error.contains("temperature is unknown"), "{error}");
        let error = Table::parse(&text, "nfet_01v8_tt_25.tsv").unwrap_err().to_string();
        assert!(error.contains("temperature is unknown"), "{error}");
        assert!(Table::parse(&text, "nfet_01v8_tt_27.tsv").is_ok());
    }

    /// gm/ID just above and just below q/kT at 27 C and -40 C, on a row
    /// early in the table and on the last one.
    #[test]
    fn gm_id_above_q_over_kt_is_refused() {
        let last = SIZES.len() * ROWS_PER_SIZE - 1;
        for (corner, celsius) in [("tt_27", 27.0), ("ss_m40", -40.0)] {
            let limit = gm_id_limit(celsius);
            for row in [4, last] {
                let above = format!("{:e}", limit * (1.0 + 1e-9));
                let text = refused_value(corner, row, "gm_id", &above);
                assert!(text.contains("above q/kT"), "{text}");
                accepted_value(corner, row, "gm_id", &format!("{:e}", limit * (1.0 - 1e-9)));
                accepted_value(corner, row, "gm_id", &format!("{limit:e}"));
            }
        }

        // 45 /V passes at -40 C only
        let text = refused_value("tt_27", 4, "gm_id", "45");
        assert!(text.contains("38.66"), "{text}");
        refused_value("ff_85", 4, "gm_id", "33");
        accepted_value("ss_m40", 4, "gm_id", "45");
    }

    #[test]
    fn negative_ratio_or_capacitance_is_refused() {
        for column in ["gds_id", "gmb_gm", "cgg_w", "cgs_w", "cgd_w"] {
            for row in [0, 17] {
                for word in ["-1e-30", "-0.2"] {
                    let text = refused_value("tt_27", row, column, word);
                    assert!(text.contains("is negative"), "{text}");
                }
                accepted_value("tt_27", row, column, "0");
            }
        }
    }

    /// Row 0 is the lowest VGS step, so a tiny current there still rises.
    #[test]
    fn current_or_noise_not_positive_is_refused() {
        for column in ["id_w", "sid_1k_w", "sid_1m_w"] {
            for word in ["0", "-0", "-1e-30", "-3.2e-20"] {
                let text = refused_value("tt_27", 0, column, word);
                assert!(text.contains("is not positive"), "{text}");
            }
            accepted_value("tt_27", 0, column, "1e-300");
        }
        refused_value("tt_27", 20, "sid_1m_w", "0");
        refused_value("ss_m40", 20, "sid_1k_w", "-1e-25");
    }

    // ------------------------------------------------------------------------
    // Cells that read na
    // ------------------------------------------------------------------------

    /// Row 7 is the narrow finger at vds 0.9 V, vsb 0 V, vgs 0.5 V.
    #[test]
    fn lookup_that_needs_an_na_cell_is_refused() {
        for column in MAY_BE_NOT_AVAILABLE {
            let table = load("na", &table_text(&rows_with(7, column, NOT_AVAILABLE))).unwrap();
            for (vds, vsb, vgs) in [(0.9, 0.0, 0.5), (0.5, 0.0, 0.5), (0.9, 0.4, 0.5), (0.9, 0.0, 0.25), (0.9, 0.0, 0.999)] {
                let text = message(table.at(0.42, 0.5, vds, vsb, vgs));
                let wanted = format!("line 10: {column} reads na, and the point at w 0.42 um, l 0.5 um, vds {vds} V");
                assert!(text.contains(&wanted) && text.contains("_tt_27.tsv"), "{text}");
            }

            // neighbours that give the na cell no weight, and another finger
            for (vds, vsb, vgs) in [(0.1, 0.0, 0.5), (0.9, 0.85, 0.5), (0.9, 0.0, 0.0), (0.9, 0.0, 1.0), (0.1, 0.85, 1.0)] {
                assert!(table.at(0.42, 0.5, vds, vsb, vgs).is_ok(), "{column} at {vds}, {vsb}, {vgs}");
            }
            assert!(table.at(1.0, 0.5, 0.9, 0.0, 0.5).is_ok());
            let id_w = figures(0.42, 0.5, 0.9, 0.0, 0.5)[0];
            assert!((table.vgs_for_id_w(0.42, 0.5, 0.9, 0.0, id_w).unwrap() - 0.5).abs() < 1e-9);
        }
    }

    #[test]
    fn na_outside_its_columns_is_refused() {
        for column in ["w_um", "vgs_v", "id_w", "gm_id", "gds_id", "cgd_w", "vth_v", "vdsat_v"] {
            let text = message(load("na_column", &table_text(&rows_with(9, column, NOT_AVAILABLE))));
            let wanted = format!("line 12: {column} reads na, which only gmb_gm, sid_1k_w, sid_1m_w may");
            assert!(text.contains(&wanted), "{text}");
        }
        for word in ["NA", "n/a", "na."] {
            let text = message(load("na_word", &table_text(&rows_with(9, "sid_1m_w", word))));
            assert!(text.contains("line 12: sid_1m_w of") && text.contains("not a finite number"), "{text}");
        }
    }

    #[test]
    fn open_names_the_file_by_flavour_and_corner() {
        assert_eq!(
            table_path(Path::new("data/gmid"), Flavour::LowVt, "tt_27"),
            Path::new("data/gmid/nfet_01v8_lvt_tt_27.tsv")
        );
        for flavour in Flavour::ALL {
            assert_eq!(flavour_by_name(flavour_name(flavour)), Some(flavour));
            assert_eq!(format!("sky130_fd_pr__{}", flavour_name(flavour)), flavour.model());
        }
        let text = message(Table::open(Path::new("data/gmid"), Flavour::LowVt, "tt_25"));
        assert!(text.contains("unknown corner tt_25"), "{text}");
        let text = message(Table::open(Path::new("/nonexistent"), Flavour::Native, "ss_85"));
        assert!(text.contains("nfet_03v3_nvt_ss_85.tsv"), "{text}");
    }
}
