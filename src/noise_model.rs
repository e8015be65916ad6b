// ----------------------------------------------------------------------------
// noise_model.rs : analytic output noise of the column against .noise
// ----------------------------------------------------------------------------

//! The paper's output-noise model (Elsayed and Mekky, section IV, Noise
//! Modeling of the proposed WDR CIS, equations 3 to 10), evaluated term by
//! term at an ngspice operating point of the column's schematic, with the
//! device noise currents from the gm/ID tables, and compared with ngspice's
//! .noise at the same point (architecture, section 6.2).
//!
//! Every source is a current into the column line, or into the floating FD
//! for the paper's second component, and reaches the column as
//!
//!   V (1 + (gm4 (1 - k) + gmb4) Zout) = I Zout
//!
//! with Zout the parallel of rds4, rds6, 1/gm7 and the load, and k the
//! share of the follower's swing that the floating FD follows through Cgs.
//! The paper prints (1 - gm4 Zout) in its equations 3, 8 and 9.
//! Extensions of the paper's model: RS in series with the follower's source
//! (its channel noise and its degeneration of the follower), the body
//! effect, the CS sampling switch and capacitor on the column, and the
//! bias mirror's noise through its filter.

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::fmt::Write as _;
use std::ops::{Add, Div, Mul, Sub};
use std::path::{Path, PathBuf};

use crate::circuit::{Circuit, Element};
use crate::gmid::sweep::{self, LIBRARY};
use crate::kit::Kit;
use crate::models::Flavour;
use crate::readout::{self, Schematic};
use crate::sizing::{self, ColumnSizing, Corner, Device, K, NOISE_BAND, NOISE_KNEE, Q};
use crate::{ngspice, Error};

// ----------------------------------------------------------------------------
// Constants of the comparison
// ----------------------------------------------------------------------------

/// Largest relative difference from .noise of each compared figure.
pub const TOLERANCE: f64 = 0.25;

/// The corner that gates, and the corners printed beside it.
pub const GATED_CORNER: &str = "tt_27";
pub const PRINTED_CORNERS: [&str; 3] = ["ss_85", "sf_85", "ff_m40"];

/// The column and its variant without M7, as ferry build writes them.
pub const VARIANTS: [&str; 2] = ["column", "column_nom7"];

/// Densities compared, by figure name, label and frequency. The deck's
/// grid of 20 points a decade from 1 kHz holds each at the index given.
pub const DENSITIES: [(&str, &str, f64, usize); 3] = [
    ("noise_1k", "1 kHz", 1e3, 0),
    ("noise_100k", "100 kHz", 1e5, 40),
    ("noise_1m", "1 MHz", 1e6, 60),
];

/// Flicker exponent ef of the kit's BSIM4 cards (libs.tech/combined/
/// continuous/models_fet.spice) for the bins that the column uses: 1.2 in
/// every nfet_01v8_lvt bin, 0.84 in the nfet_01v8 bins of 0.55 um and
/// wider, 1.0 in the nfet_03v3_nvt bins. The tables give the noise at 1 kHz
/// and 1 MHz, and the exponent sets the flicker part between them.
pub fn flicker_exponent(flavour: Flavour) -> f64 {
    match flavour {
        Flavour::LowVt => 1.2,
        Flavour::Regular => 0.84,
        Flavour::Native => 1.0,
    }
}

const DECK: &str = include_str!("../tb/noise_model/model.sp");
const SPICE_INIT: &str = include_str!("../tb/noise_model/.spiceinit");

/// The noise bench's own files, which the model's deck includes whole.
const BENCH_FILES: [&str; 3] = ["tb/column/supplies.spice", "tb/column/hold.spice", "tb/column/held.spice"];

/// Quantities read from each transistor at the operating point.
const MOS_QUANTITIES: [&str; 16] =
    ["id", "gm", "gmbs", "gds", "vgs", "vds", "vbs", "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs"];

// ----------------------------------------------------------------------------
// Complex numbers
// ----------------------------------------------------------------------------

/// A complex admittance, impedance or gain.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Complex {
    pub re: f64,
    pub im: f64,
}

pub const ONE: Complex = Complex { re: 1.0, im: 0.0 };

impl Complex {
    pub fn new(re: f64, im: f64) -> Complex {
        Complex { re, im }
    }

    pub fn norm_sqr(self) -> f64 {
        self.re * self.re + self.im * self.im
    }

    pub fn inverse(self) -> Complex {
        let n = self.norm_sqr();
        Complex { re: self.re / n, im: -self.im / n }
    }
}

impl Add for Complex {
    type Output = Complex;
    fn add(self, o: Complex) -> Complex {
        Complex { re: self.re + o.re, im: self.im + o.im }
    }
}

impl Sub for Complex {
    type Output = Complex;
    fn sub(self, o: Complex) -> Complex {
        Complex { re: self.re - o.re, im: self.im - o.im }
    }
}

impl Mul for Complex {
    type Output = Complex;
    fn mul(self, o: Complex) -> Complex {
        Complex { re: self.re * o.re - self.im * o.im, im: self.re * o.im + self.im * o.re }
    }
}

impl Mul<f64> for Complex {
    type Output = Complex;
    fn mul(self, o: f64) -> Complex {
        Complex { re: self.re * o, im: self.im * o }
    }
}

impl Div for Complex {
    type Output = Complex;
    fn div(self, o: Complex) -> Complex {
        self * o.inverse()
    }
}

/// The density at a node of a noise current of `current` A^2/Hz into the
/// impedance `z`, in V^2/Hz.
pub fn through(current: f64, z: Complex) -> f64 {
    current * z.norm_sqr()
}

// ----------------------------------------------------------------------------
// Figures of one run
// ----------------------------------------------------------------------------

/// The figures that the deck writes, one `name = number` a line under a
/// comment line, and a last line reading end.
#[derive(Clone, Debug, PartialEq)]
pub struct Figures {
    pub source: String,
    pub values: BTreeMap<String, f64>,
}

impl Figures {
    pub fn get(&self, name: &str) -> Result<f64, Error> {
        self.values
            .get(name)
            .copied()
            .ok_or_else(|| Error::Simulation(format!("{}: no figure {name}", self.source)))
    }
}

/// Reads a figures file. A line that is not a comment, `name = number` or
/// the end line, a number that is not finite, a name given twice, text
/// after the end line and a file without one are all refused.
pub fn parse_figures(text: &str, source: &str) -> Result<Figures, Error> {
    let mut values = BTreeMap::new();
    let mut ended = false;
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let at = |what: String| Error::Simulation(format!("{source}: line {}: {what}", index + 1));
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if ended {
            return Err(at(format!("{line:?} follows the end line")));
        }
        if line == "end" {
            ended = true;
            continue;
        }
        let Some((name, value)) = line.split_once('=') else {
            return Err(at(format!("{line:?} is not name = number")));
        };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(at(format!("{line:?} does not start with a figure's name")));
        }
        let value: f64 = value
            .trim()
            .parse()
            .map_err(|_| at(format!("{name} reads {:?}, which is not a number", value.trim())))?;
        if !value.is_finite() {
            return Err(at(format!("{name} is {value}, which is not a finite number")));
        }
        if values.insert(name.to_string(), value).is_some() {
            return Err(at(format!("{name} is given twice")));
        }
    }
    if !ended {
        return Err(Error::Simulation(format!("{source}: ends before its end line, so the run did not finish")));
    }
    Ok(Figures { source: source.to_string(), values })
}

// ----------------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------------

/// Where the deck reads each quantity: ngspice's names of the devices of
/// one variant, from the circuit descriptions that write its netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct Probes {
    /// Figure prefix and ngspice instance of each transistor.
    pub mos: Vec<(String, String)>,
    /// Segments of the filter's res_high_po, each with a head and a body.
    pub filter_resistors: Vec<String>,
    pub filter_capacitors: Vec<String>,
    pub cs_capacitors: Vec<String>,
}

/// ngspice's name of transistor `device` of `cell`, placed as X`instance`
/// in the column, which is Xdut in the deck.
fn mos_path(instance: &str, cell: &Circuit, device: &str) -> Result<String, Error> {
    cell.devices
        .iter()
        .find_map(|d| match &d.element {
            Element::Mos(mos) if d.name == device => Some(format!("m.xdut.x{instance}.x{device}.m{}", mos.flavour.model())),
            _ => None,
        })
        .map(|path| path.to_ascii_lowercase())
        .ok_or_else(|| Error::Pattern(format!("{} has no transistor {device}", cell.name)))
}

/// MIM units of `cell` whose top plate is `top`. The kit's MIM is a
/// subcircuit around one capacitor c1.
fn mim_paths(instance: &str, cell: &Circuit, top: &str) -> Vec<String> {
    cell.devices
        .iter()
        .filter(|d| matches!(d.element, Element::Mim(_)) && d.nets.first().is_some_and(|net| net == top))
        .map(|d| format!("c.xdut.x{instance}.x{}.c1", d.name).to_ascii_lowercase())
        .collect()
}

pub fn probes(cells: &[Schematic], variant: &str) -> Result<Probes, Error> {
    let find = |name: &str| {
        cells
            .iter()
            .find(|cell| cell.name() == name)
            .map(|cell| &cell.circuit)
            .ok_or_else(|| Error::Pattern(format!("no readout cell {name}")))
    };
    let with_m7 = match variant {
        "column" => true,
        "column_nom7" => false,
        other => return Err(Error::Pattern(format!("no noise model of {other}; the variants are column and column_nom7"))),
    };
    let pixel = find("pixel")?;
    let load = find(if with_m7 { "column_load" } else { "column_load_nom7" })?;
    let cds = find("cds")?;

    let mut mos = Vec::new();
    for (name, device) in [("sf", "SF"), ("rs", "RS"), ("tx", "TX"), ("rst", "RST")] {
        mos.push((name.to_string(), mos_path("p0", pixel, device)?));
    }
    for row in 1..readout::ROWS {
        mos.push((format!("rs{row}"), mos_path(&format!("p{row}"), pixel, "RS")?));
    }
    mos.push(("ref".to_string(), mos_path("l", load, "REF")?));
    mos.push(("m6".to_string(), mos_path("l", load, "M6")?));
    if with_m7 {
        mos.push(("m7".to_string(), mos_path("l", load, "M7")?));
    }
    mos.push(("sws".to_string(), mos_path("c", cds, "SWS")?));
    mos.push(("swr".to_string(), mos_path("c", cds, "SWR")?));

    // the kit's res_high_po_0p35 holds one res_high_po, x0
    let filter_resistors: Vec<String> = load
        .devices
        .iter()
        .filter(|d| matches!(d.element, Element::Resistor(_)))
        .map(|d| format!("r.xdut.xl.x{}.x0", d.name).to_ascii_lowercase())
        .collect();
    let filter_capacitors = mim_paths("l", load, "gate6");
    let cs_capacitors = mim_paths("c", cds, "VS");
    for (what, list) in [("filter resistor", &filter_resistors), ("filter capacitor", &filter_capacitors), ("CS", &cs_capacitors)] {
        if list.is_empty() {
            return Err(Error::Pattern(format!("{variant} has no {what}")));
        }
    }
    Ok(Probes { mos, filter_resistors, filter_capacitors, cs_capacitors })
}

/// Lines that set a vector and append it to the figures file.
fn figure_lines(text: &mut String, name: &str, expression: &str) {
    let _ = writeln!(text, "let {name} = {expression}");
    let _ = writeln!(text, "echo \"{name} = $&{name}\" >> $figures");
}

/// The .noise contributions, read in the plot of the integrated noise.
fn contribution_lines(probes: &Probes) -> String {
    let mut text = String::new();
    let path = |name: &str| probes.mos.iter().find(|(n, _)| n == name).map(|(_, p)| p.clone());
    for name in ["sf", "rs", "tx", "rst", "ref", "m6", "m7", "sws"] {
        if let Some(p) = path(name) {
            figure_lines(&mut text, &format!("spice_{name}"), &format!("\"onoise_total.{p}\""));
        }
    }
    if let Some(p) = path("sf") {
        figure_lines(&mut text, "spice_sf_thermal", &format!("\"onoise_total.{p}.id\""));
        figure_lines(&mut text, "spice_sf_flicker", &format!("\"onoise_total.{p}.1overf\""));
    }
    for (index, p) in probes.filter_resistors.iter().enumerate() {
        for part in ["rhead", "rbody"] {
            figure_lines(&mut text, &format!("spice_rf{index}_{part}"), &format!("\"onoise_total_{p}.{part}\""));
        }
    }
    text
}

/// The operating point of every probe.
fn operating_lines(probes: &Probes) -> String {
    let mut text = String::new();
    for (name, path) in &probes.mos {
        for quantity in MOS_QUANTITIES {
            figure_lines(&mut text, &format!("op_{name}_{quantity}"), &format!("@{path}[{quantity}]"));
        }
    }
    for (index, path) in probes.filter_resistors.iter().enumerate() {
        for part in ["rhead", "rbody"] {
            figure_lines(&mut text, &format!("op_rf{index}_{part}"), &format!("@{path}.{part}[resistance]"));
        }
    }
    for (index, path) in probes.filter_capacitors.iter().enumerate() {
        figure_lines(&mut text, &format!("op_cf{index}"), &format!("@{path}[capacitance]"));
    }
    for (index, path) in probes.cs_capacitors.iter().enumerate() {
        figure_lines(&mut text, &format!("op_cs{index}"), &format!("@{path}[capacitance]"));
    }
    figure_lines(&mut text, "op_cload", "@cload[capacitance]");
    text
}

/// One run: a variant at a corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Job {
    pub variant: &'static str,
    pub corner: &'static str,
}

impl Job {
    pub fn name(&self) -> String {
        format!("{}_{}", self.variant, self.corner)
    }

    pub fn gated(&self) -> bool {
        self.corner == GATED_CORNER
    }
}

/// Both variants at the gated corner and at the printed ones.
pub fn jobs() -> Vec<Job> {
    let mut jobs = Vec::new();
    for corner in std::iter::once(GATED_CORNER).chain(PRINTED_CORNERS) {
        for variant in VARIANTS {
            jobs.push(Job { variant, corner });
        }
    }
    jobs
}

/// The deck of one job. `spice` holds the netlists of ferry build and
/// `root` the project, both absolute.
pub fn deck(kit: &Kit, job: &Job, probes: &Probes, spice: &Path, root: &Path) -> Result<String, Error> {
    let corner = sweep::corner(job.corner).ok_or_else(|| Error::Kit(format!("no corner {}", job.corner)))?;
    let library = kit.root.join(LIBRARY);
    if !library.is_file() {
        return Err(Error::Kit(format!("kit {}: no SPICE library {}", kit.name, library.display())));
    }
    let load = if job.variant == "column" { "column_load" } else { "column_load_nom7" };
    let mut cells = String::new();
    for file in [readout::BENCH_PARAMS.to_string(), "pixel.spice".into(), format!("{load}.spice"), "cds.spice".into(), format!("{}.spice", job.variant)] {
        let path = spice.join(&file);
        if !path.is_file() {
            return Err(Error::Io(format!("no netlist {}; ferry build writes it", path.display())));
        }
        let _ = writeln!(cells, ".include {}", path.display());
    }
    let mut bench = String::new();
    for file in BENCH_FILES {
        let path = root.join(file);
        if !path.is_file() {
            return Err(Error::Io(format!("no bench file {}", path.display())));
        }
        let _ = writeln!(bench, ".include {}", path.display());
    }
    let mut densities = String::new();
    for (name, _, _, index) in DENSITIES {
        figure_lines(&mut densities, name, &format!("density[{index}]"));
        figure_lines(&mut densities, &format!("{name}_hz"), &format!("frequency[{index}]"));
    }
    ngspice::fill(
        DECK,
        &[
            ("title", format!("noise model of {} at {}", job.variant, job.corner)),
            ("library", library.display().to_string()),
            ("section", corner.section.to_string()),
            ("temperature", corner.temperature.to_string()),
            ("vdd", format!("{}", sizing::VDD)),
            ("cload", format!("{:e}", sizing::CLOAD)),
            ("cells", cells.trim_end().to_string()),
            ("variant", job.variant.to_string()),
            ("bench", bench.trim_end().to_string()),
            ("corner", job.corner.to_string()),
            ("contributions", contribution_lines(probes).trim_end().to_string()),
            ("densities", densities.trim_end().to_string()),
            ("operating", operating_lines(probes).trim_end().to_string()),
        ],
        "the noise model's deck",
    )
}

// ----------------------------------------------------------------------------
// Operating point
// ----------------------------------------------------------------------------

/// One transistor at the operating point, in ngspice's terms: cgs, cgd and
/// cgb are intrinsic dQg/dV, and the overlaps come apart.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Mosfet {
    pub id: f64,
    pub gm: f64,
    pub gmb: f64,
    pub gds: f64,
    pub vgs: f64,
    pub vds: f64,
    pub vbs: f64,
    pub cgg: f64,
    pub cgs: f64,
    pub cgd: f64,
    pub cgb: f64,
    pub cgso: f64,
    pub cgdo: f64,
    pub cgbo: f64,
    pub capbd: f64,
    pub capbs: f64,
}

impl Mosfet {
    pub fn read(figures: &Figures, name: &str) -> Result<Mosfet, Error> {
        let get = |quantity: &str| figures.get(&format!("op_{name}_{quantity}"));
        Ok(Mosfet {
            id: get("id")?,
            gm: get("gm")?,
            gmb: get("gmbs")?,
            gds: get("gds")?,
            vgs: get("vgs")?,
            vds: get("vds")?,
            vbs: get("vbs")?,
            cgg: get("cgg")?,
            cgs: get("cgs")?,
            cgd: get("cgd")?,
            cgb: get("cgb")?,
            cgso: get("cgso")?,
            cgdo: get("cgdo")?,
            cgbo: get("cgbo")?,
            capbd: get("capbd")?,
            capbs: get("capbs")?,
        })
    }

    /// Gate capacitance with the overlaps.
    pub fn gate(&self) -> f64 {
        self.cgg + self.cgso + self.cgdo + self.cgbo
    }

    /// Gate to source and gate to bulk, with their overlaps.
    pub fn gate_source(&self) -> f64 {
        self.cgso - self.cgs
    }

    pub fn gate_bulk(&self) -> f64 {
        self.cgbo - self.cgb
    }

    /// What the drain adds to its node when the gate is an AC ground: the
    /// junction, the overlap and the intrinsic gate-drain part.
    pub fn drain_side(&self) -> f64 {
        self.capbd + self.cgdo - self.cgd
    }

    /// The source's counterpart of drain_side.
    pub fn source_side(&self) -> f64 {
        self.capbs + self.cgso - self.cgs
    }
}

/// The column read with row 0 selected and the FD floating at its dark
/// level, as the deck found it.
#[derive(Clone, Debug, PartialEq)]
pub struct OperatingPoint {
    pub sf: Mosfet,
    pub rs: Mosfet,
    pub tx: Mosfet,
    pub rst: Mosfet,
    /// RS of the idle rows, whose source junctions load the column.
    pub idle_rs: Vec<Mosfet>,
    pub reference: Mosfet,
    pub m6: Mosfet,
    pub m7: Option<Mosfet>,
    pub sws: Mosfet,
    pub swr: Mosfet,
    pub filter_r: f64,
    pub filter_c: f64,
    pub cs: f64,
    pub cload: f64,
}

/// Sum of the figures named PREFIX0, PREFIX1 and on, with `suffix`, of
/// which there must be at least one.
fn indexed_sum(figures: &Figures, prefix: &str, suffix: &str) -> Result<f64, Error> {
    let mut sum = 0.0;
    let mut index = 0;
    while let Some(value) = figures.values.get(&format!("{prefix}{index}{suffix}")) {
        sum += value;
        index += 1;
    }
    if index == 0 {
        return Err(Error::Simulation(format!("{}: no figure {prefix}0{suffix}", figures.source)));
    }
    Ok(sum)
}

impl OperatingPoint {
    pub fn read(figures: &Figures, with_m7: bool) -> Result<OperatingPoint, Error> {
        let mos = |name: &str| Mosfet::read(figures, name);
        let idle_rs = (1..readout::ROWS).map(|row| mos(&format!("rs{row}"))).collect::<Result<Vec<_>, _>>()?;
        let m7 = if with_m7 { Some(mos("m7")?) } else { None };
        if !with_m7 && figures.values.keys().any(|name| name.starts_with("op_m7_")) {
            return Err(Error::Simulation(format!("{}: holds M7, which the variant without M7 has not", figures.source)));
        }
        Ok(OperatingPoint {
            sf: mos("sf")?,
            rs: mos("rs")?,
            tx: mos("tx")?,
            rst: mos("rst")?,
            idle_rs,
            reference: mos("ref")?,
            m6: mos("m6")?,
            m7,
            sws: mos("sws")?,
            swr: mos("swr")?,
            filter_r: indexed_sum(figures, "op_rf", "_rhead")? + indexed_sum(figures, "op_rf", "_rbody")?,
            filter_c: indexed_sum(figures, "op_cf", "")?,
            cs: indexed_sum(figures, "op_cs", "")?,
            cload: figures.get("op_cload")?,
        })
    }

    /// FD, follower source and column levels.
    pub fn levels(&self) -> (f64, f64, f64) {
        let source = -self.sf.vbs;
        (source + self.sf.vgs, source, -self.rs.vbs)
    }
}

// ----------------------------------------------------------------------------
// Terms
// ----------------------------------------------------------------------------

/// Each source's part of the output noise at the column, in V^2/Hz at one
/// frequency or in V^2 over the band.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Terms {
    /// Follower (M4) channel noise, thermal and flicker (equations 3 and 9).
    pub sf_thermal: f64,
    pub sf_flicker: f64,
    /// M6 and M7 channel noise (equations 3 and 9).
    pub m6: f64,
    pub m7: f64,
    /// Extension: RS channel noise, 4kT gds in its linear region.
    pub rs: f64,
    /// Extension: the reference and the filter resistor, through the RC
    /// filter on M6's gate.
    pub mirror: f64,
    /// Extension: the CS switch's channel noise, 4kT gds, into CS.
    pub cs_switch: f64,
    /// The paper's second component (equations 5 to 7 and 10): noise
    /// current into the floating FD, here the shot noise of the off RST
    /// and TX.
    pub fd_leakage: f64,
}

impl Terms {
    pub fn named(&self) -> [(&'static str, f64); 8] {
        [
            ("sf_thermal", self.sf_thermal),
            ("sf_flicker", self.sf_flicker),
            ("m6", self.m6),
            ("m7", self.m7),
            ("rs", self.rs),
            ("mirror", self.mirror),
            ("cs_switch", self.cs_switch),
            ("fd_leakage", self.fd_leakage),
        ]
    }

    pub fn total(&self) -> f64 {
        self.named().iter().map(|(_, v)| v).sum()
    }
}

// ----------------------------------------------------------------------------
// Model
// ----------------------------------------------------------------------------

/// A drain current noise density S_th + S_1k (1 kHz / f)^ef, in A^2/Hz.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Channel {
    pub thermal: f64,
    pub flicker_1k: f64,
    pub exponent: f64,
}

impl Channel {
    pub fn density(&self, f: f64) -> f64 {
        self.thermal + self.flicker_1k * (NOISE_KNEE.0 / f).powf(self.exponent)
    }

    /// The channel of `device` at its operating point, from the tables at
    /// the point's own drain current.
    pub fn of(corner: &Corner, flavour: Flavour, device: Device, mos: &Mosfet) -> Result<Channel, Error> {
        let bias = sizing::bias_at_current(corner, flavour, device, mos.vds, -mos.vbs, mos.id)?;
        let exponent = flicker_exponent(flavour);
        let (thermal, flicker_1k) = sizing::split_noise(bias.noise_1k, bias.noise_1m, exponent);
        Ok(Channel { thermal, flicker_1k, exponent })
    }
}

/// The small-signal model of the read, with its noise sources.
#[derive(Clone, Debug, PartialEq)]
pub struct Model {
    pub kt4: f64,
    /// Share of the follower's source swing that the floating FD follows,
    /// and the FD's whole capacitance.
    pub k: f64,
    pub c_fd: f64,
    pub gm4: f64,
    /// gm4 (1 - k) + gmb4, the follower's transconductance with the FD
    /// floating and the body effect.
    pub gm_floating: f64,
    pub gds4: f64,
    /// Capacitance at the follower's source, Cgs (1 - k) included.
    pub c_source: f64,
    /// RS: channel conductance, and gm + gmb from its source on the column.
    pub g_rs: f64,
    pub gm_rs: f64,
    /// gds6, and gm7 + gds7 (zero without M7).
    pub g_m6: f64,
    pub g_m7: f64,
    /// Column capacitance without CS, and the CS branch.
    pub c_column: f64,
    pub r_switch: f64,
    pub c_cs: f64,
    /// Mirror: gm6, the reference's conductance, the filter.
    pub gm6: f64,
    pub g_reference: f64,
    pub filter_r: f64,
    pub filter_c: f64,
    pub sf: Channel,
    pub m6: Channel,
    pub m7: Option<Channel>,
    pub reference: Channel,
    /// Shot noise of the off RST and TX into the FD, A^2/Hz.
    pub fd_current: f64,
}

/// The small signal at one frequency: Zout, the feedback term, and the
/// current gains of the follower's and RS's noise to the column.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Response {
    pub zout: Complex,
    pub feedback: Complex,
    pub sf_gain: Complex,
    pub rs_gain: Complex,
    pub cs_admittance: Complex,
}

impl Model {
    pub fn new(op: &OperatingPoint, corner: &Corner, sizing: &ColumnSizing) -> Result<Model, Error> {
        let with_m7 = op.m7.is_some();
        if with_m7 != sizing.m7.is_some() {
            return Err(Error::Simulation("the operating point and the sizing differ on M7".to_string()));
        }
        let c_fd = op.sf.gate() + op.tx.drain_side() + op.rst.drain_side();
        let k = op.sf.gate_source() / c_fd;
        let m7_column = op.m7.map_or(0.0, |m7| m7.gate_source() + m7.gate_bulk() + m7.capbd);
        let idle: f64 = op.idle_rs.iter().map(Mosfet::source_side).sum();
        let c_column = op.cload + m7_column + op.m6.drain_side() + op.rs.source_side() + idle + op.sws.drain_side() + op.swr.drain_side();

        let channel = |flavour, device, mos: &Mosfet| {
            Channel::of(corner, flavour, device, mos).map_err(|e| Error::Table(format!("{} at {}: {e}", flavour.model(), corner.name)))
        };
        let m7 = match (sizing.m7, &op.m7) {
            (Some(device), Some(mos)) => Some(channel(sizing.m7_flavour, device, mos)?),
            _ => None,
        };
        Ok(Model {
            kt4: 4.0 * K * corner.kelvin,
            k,
            c_fd,
            gm4: op.sf.gm,
            gm_floating: op.sf.gm * (1.0 - k) + op.sf.gmb,
            gds4: op.sf.gds,
            c_source: op.sf.gate_source() * (1.0 - k) + op.sf.capbs + op.rs.drain_side(),
            g_rs: op.rs.gds,
            gm_rs: op.rs.gm + op.rs.gmb,
            g_m6: op.m6.gds,
            g_m7: op.m7.map_or(0.0, |m7| m7.gm + m7.gds),
            c_column,
            r_switch: 1.0 / op.sws.gds,
            c_cs: op.cs + op.sws.source_side(),
            gm6: op.m6.gm,
            g_reference: op.reference.gm + op.reference.gds,
            filter_r: op.filter_r,
            filter_c: op.filter_c,
            sf: channel(sizing.sf_flavour, sizing.sf, &op.sf)?,
            m6: channel(Flavour::Regular, sizing.m6, &op.m6)?,
            m7,
            reference: channel(Flavour::Regular, sizing.reference, &op.reference)?,
            fd_current: 2.0 * Q * (op.tx.id.abs() + op.rst.id.abs()),
        })
    }

    /// Zout is the parallel of rds4, rds6, 1/gm7 and the load (equation 4),
    /// the load being the column capacitance and the CS branch. RS in
    /// series with the follower's source scales the follower's conductances
    /// by d = (g_rs + gm_rs) / (G4 + g_rs), where G4 is the follower's own
    /// output admittance, and passes the follower's noise current on by
    /// g_rs / (G4 + g_rs) and its own by G4 / (G4 + g_rs). Without RS d is
    /// 1 and the equations are the paper's.
    pub fn response(&self, f: f64) -> Response {
        let w = 2.0 * PI * f;
        let follower = Complex::new(self.gm_floating + self.gds4, w * self.c_source);
        let rs = Complex::new(self.g_rs, 0.0);
        let d = Complex::new(self.g_rs + self.gm_rs, 0.0) / (follower + rs);
        let cs_admittance = (Complex::new(self.r_switch, -1.0 / (w * self.c_cs))).inverse();
        let load = Complex::new(self.g_m6 + self.g_m7, w * self.c_column) + cs_admittance;
        let zout = (d * Complex::new(self.gds4, w * self.c_source) + load).inverse();

        // equations 3, 8 and 9 with the sign of Kirchhoff's law at the
        // follower's source and the FD floating:
        // V (1 + (gm4 (1 - k) + gmb4) Zout) = I Zout
        let feedback = ONE + d * self.gm_floating * zout;

        Response {
            zout,
            feedback,
            sf_gain: rs / (follower + rs),
            rs_gain: follower / (follower + rs),
            cs_admittance,
        }
    }

    /// Each term's density at the column at `f`, in V^2/Hz.
    pub fn terms_at(&self, f: f64) -> Terms {
        let w = 2.0 * PI * f;
        let r = self.response(f);
        let column = r.zout / r.feedback;
        let sf = |current: f64| through(current * r.sf_gain.norm_sqr(), column);
        let filter = ONE + Complex::new(0.0, w * (self.filter_r + 1.0 / self.g_reference) * self.filter_c);
        let gate6 = (self.reference.density(f) / self.g_reference.powi(2) + self.kt4 * self.filter_r) / filter.norm_sqr();
        // equation 10: the FD's noise current through X_CFD, times gm4
        let fd_gain = self.gm4 / (w * self.c_fd);
        Terms {
            sf_thermal: sf(self.sf.thermal),
            sf_flicker: sf(self.sf.density(f) - self.sf.thermal),
            m6: through(self.m6.density(f), column),
            m7: self.m7.map_or(0.0, |m7| through(m7.density(f), column)),
            rs: through(self.kt4 * self.g_rs * r.rs_gain.norm_sqr(), column),
            mirror: through(self.gm6 * self.gm6 * gate6, column),
            cs_switch: through(self.kt4 * self.r_switch * r.cs_admittance.norm_sqr(), column),
            fd_leakage: sf(self.fd_current * fd_gain * fd_gain),
        }
    }

    /// Output density at `f`, V/rtHz.
    pub fn density(&self, f: f64) -> f64 {
        self.terms_at(f).total().sqrt()
    }

    /// Each term integrated over NOISE_BAND, in V^2.
    pub fn integrated(&self) -> Terms {
        let part = |pick: fn(&Terms) -> f64| sizing::integrate(|f| pick(&self.terms_at(f)));
        Terms {
            sf_thermal: part(|t| t.sf_thermal),
            sf_flicker: part(|t| t.sf_flicker),
            m6: part(|t| t.m6),
            m7: part(|t| t.m7),
            rs: part(|t| t.rs),
            mirror: part(|t| t.mirror),
            cs_switch: part(|t| t.cs_switch),
            fd_leakage: part(|t| t.fd_leakage),
        }
    }
}

// ----------------------------------------------------------------------------
// .noise
// ----------------------------------------------------------------------------

/// What ngspice's .noise gave: the integrated output noise in V rms, the
/// densities of DENSITIES in V/rtHz, and the contributions of the devices
/// behind each of the model's terms, in V^2.
#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub total: f64,
    pub densities: [f64; 3],
    pub terms: Terms,
}

impl Simulated {
    pub fn read(figures: &Figures, with_m7: bool) -> Result<Simulated, Error> {
        let mut densities = [0.0; 3];
        for (slot, (name, label, frequency, _)) in densities.iter_mut().zip(DENSITIES) {
            let at = figures.get(&format!("{name}_hz"))?;
            if (at / frequency - 1.0).abs() > 1e-6 {
                return Err(Error::Simulation(format!(
                    "{}: the density read for {label} lies at {at} Hz",
                    figures.source
                )));
            }
            *slot = figures.get(name)?;
            if *slot <= 0.0 {
                return Err(Error::Simulation(format!("{}: {name} of {} is not above zero", figures.source, *slot)));
            }
        }
        let square = |name: &str| figures.get(name).map(|v| v * v);
        let resistors = indexed_sum_of_squares(figures, "spice_rf", "_rhead")? + indexed_sum_of_squares(figures, "spice_rf", "_rbody")?;
        let total = figures.get("noise_total")?;
        if total <= 0.0 {
            return Err(Error::Simulation(format!("{}: noise_total of {total} is not above zero", figures.source)));
        }
        Ok(Simulated {
            total,
            densities,
            terms: Terms {
                sf_thermal: square("spice_sf_thermal")?,
                sf_flicker: square("spice_sf_flicker")?,
                m6: square("spice_m6")?,
                m7: if with_m7 { square("spice_m7")? } else { 0.0 },
                rs: square("spice_rs")?,
                mirror: square("spice_ref")? + resistors,
                cs_switch: square("spice_sws")?,
                fd_leakage: square("spice_tx")? + square("spice_rst")?,
            },
        })
    }
}

fn indexed_sum_of_squares(figures: &Figures, prefix: &str, suffix: &str) -> Result<f64, Error> {
    let squares = Figures {
        source: figures.source.clone(),
        values: figures.values.iter().map(|(name, value)| (name.clone(), value * value)).collect(),
    };
    indexed_sum(&squares, prefix, suffix)
}

// ----------------------------------------------------------------------------
// Comparison
// ----------------------------------------------------------------------------

/// One figure of the model beside .noise.
#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub figure: String,
    pub unit: &'static str,
    pub model: f64,
    pub spice: f64,
}

impl Comparison {
    pub fn ratio(&self) -> f64 {
        self.model / self.spice
    }

    /// Relative difference from .noise.
    pub fn difference(&self) -> f64 {
        (self.model - self.spice) / self.spice
    }

    /// Within TOLERANCE of .noise. A figure that is not a positive finite
    /// number on either side never passes.
    pub fn passes(&self) -> bool {
        self.model.is_finite() && self.spice.is_finite() && self.model > 0.0 && self.spice > 0.0 && self.difference().abs() <= TOLERANCE
    }
}

/// The integrated figure in uVrms and the three densities in nV/rtHz.
pub fn compare(model: &Model, simulated: &Simulated) -> Vec<Comparison> {
    let mut list = vec![Comparison {
        figure: "integrated noise".to_string(),
        unit: "uVrms",
        model: model.integrated().total().sqrt() * 1e6,
        spice: simulated.total * 1e6,
    }];
    for ((_, label, frequency, _), spice) in DENSITIES.iter().zip(simulated.densities) {
        list.push(Comparison {
            figure: format!("density at {label}"),
            unit: "nV/rtHz",
            model: model.density(*frequency) * 1e9,
            spice: spice * 1e9,
        });
    }
    list
}

// ----------------------------------------------------------------------------
// One job's outcome
// ----------------------------------------------------------------------------

/// A job with its model, .noise and comparisons.
#[derive(Clone, Debug, PartialEq)]
pub struct Outcome {
    pub job: Job,
    pub op: OperatingPoint,
    pub model: Model,
    pub simulated: Simulated,
    pub comparisons: Vec<Comparison>,
}

impl Outcome {
    pub fn from_figures(job: Job, figures: &Figures, tables: &Path, sizing: &ColumnSizing) -> Result<Outcome, Error> {
        let with_m7 = job.variant == "column";
        let sizing = if with_m7 { sizing.clone() } else { ColumnSizing { m7: None, ..sizing.clone() } };
        let op = OperatingPoint::read(figures, with_m7)?;
        let corner = Corner::open(tables, job.corner)?;
        let model = Model::new(&op, &corner, &sizing)?;
        let simulated = Simulated::read(figures, with_m7)?;
        let comparisons = compare(&model, &simulated);
        Ok(Outcome { job, op, model, simulated, comparisons })
    }

    /// The failures of a gated job, one line each.
    pub fn misses(&self) -> Vec<String> {
        if !self.job.gated() {
            return Vec::new();
        }
        self.comparisons
            .iter()
            .filter(|c| !c.passes())
            .map(|c| {
                format!(
                    "{} at {}: the model's {}, {:.4} {}, differs from .noise by {:+.1} % ({:.4} {}), more than {:.0} %",
                    self.job.variant,
                    self.job.corner,
                    c.figure,
                    c.model,
                    c.unit,
                    c.difference() * 100.0,
                    c.spice,
                    c.unit,
                    TOLERANCE * 100.0
                )
            })
            .collect()
    }

    pub fn text(&self) -> String {
        let mut text = String::new();
        let (fd, source, column) = self.op.levels();
        let gate = if self.job.gated() { "gated" } else { "printed, not gated" };
        let _ = writeln!(text, "{} at {} ({gate})", self.job.variant, self.job.corner);
        let low = self.model.response(NOISE_BAND.0);
        let _ = writeln!(
            text,
            "  FD {fd:.3} V, source {source:.3} V, column {column:.3} V, k {:.3}, CFD {:.2} fF, |1 + (gm4 (1 - k) + gmb4) Zout| at 1 kHz {:.2}",
            self.model.k,
            self.model.c_fd * 1e15,
            (low.feedback.norm_sqr()).sqrt()
        );
        let _ = writeln!(text, "  {:<30} {:>11} {:>11} {:>7}  unit", "figure", "model", ".noise", "ratio");
        for c in &self.comparisons {
            let mark = if c.passes() { "" } else { "  outside 25 %" };
            let _ = writeln!(text, "  {:<30} {:>11.4} {:>11.4} {:>7.3}  {}{mark}", c.figure, c.model, c.spice, c.ratio(), c.unit);
        }
        let model_terms = self.model.integrated();
        let model_total = model_terms.total();
        let spice_total = self.simulated.total.powi(2);
        let _ = writeln!(text, "  {:<30} {:>11} {:>7} {:>11} {:>7}", "term, 1 kHz to 100 MHz", "model uV", "share", ".noise uV", "share");
        for ((name, model), (_, spice)) in model_terms.named().iter().zip(self.simulated.terms.named()) {
            let _ = writeln!(
                text,
                "  {:<30} {:>11.3} {:>6.1}% {:>11.3} {:>6.1}%",
                name,
                model.sqrt() * 1e6,
                100.0 * model / model_total,
                spice.sqrt() * 1e6,
                100.0 * spice / spice_total
            );
        }
        let rest = spice_total - self.simulated.terms.total();
        let _ = writeln!(
            text,
            "  {:<30} {:>11} {:>7} {:>11.3} {:>6.1}%",
            "not modelled",
            "",
            "",
            rest.max(0.0).sqrt() * 1e6,
            100.0 * rest / spice_total
        );
        text
    }
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

/// Runs every job, `workers` at a time, each in its own folder under
/// `out`, and evaluates the model on each. `spice` holds ferry build's
/// netlists, `tables` the gm/ID tables, `root` the project.
pub fn run(kit: &Kit, spice: &Path, tables: &Path, root: &Path, out: &Path, workers: usize) -> Result<Vec<Outcome>, Error> {
    let sizing = sizing::chosen();
    let cells = readout::schematics(kit, &sizing)?;
    let jobs = jobs();
    let mut decks = Vec::new();
    for job in &jobs {
        let probes = probes(&cells, job.variant)?;
        decks.push(deck(kit, job, &probes, spice, root)?);
    }

    let indexed: Vec<(usize, &Job)> = jobs.iter().enumerate().collect();
    ngspice::each(&indexed, workers, |&(index, job)| {
        run_one(job, &decks[index], out, tables, &sizing).map_err(|e| Error::Simulation(format!("{}: {e}", job.name())))
    })
    .map_err(|failures| {
        Error::Simulation(format!("{} of {} runs failed\n  {}", failures.len(), jobs.len(), failures.join("\n  ")))
    })
}

fn run_one(job: &Job, deck: &str, out: &Path, tables: &Path, sizing: &ColumnSizing) -> Result<Outcome, Error> {
    let folder: PathBuf = out.join(job.name());
    let files = [("model.sp".to_string(), deck.to_string()), (".spiceinit".to_string(), SPICE_INIT.to_string())];
    ngspice::run_in(&folder, &files, "model.log")?;
    let path = folder.join("figures.txt");
    let text = std::fs::read_to_string(&path).map_err(|err| Error::Io(format!("{}: {err}", path.display())))?;
    let figures = parse_figures(&text, &path.display().to_string())?;
    Outcome::from_figures(job.clone(), &figures, tables, sizing)
}

/// The whole report, and the lines of every gated miss.
pub fn report(outcomes: &[Outcome]) -> (String, Vec<String>) {
    let mut text = String::new();
    let mut misses = Vec::new();
    for outcome in outcomes {
        text += &outcome.text();
        text += "\n";
        misses.extend(outcome.misses());
    }
    let gated: usize = outcomes.iter().filter(|o| o.job.gated()).map(|o| o.comparisons.len()).sum();
    for miss in &misses {
        let _ = writeln!(text, "noise model: {miss}");
    }
    if gated == 0 {
        misses.push("no gated figure was compared".to_string());
        text += "noise model: no gated figure was compared\n";
    } else if misses.is_empty() {
        let _ = writeln!(text, "noise model: all {gated} gated figures within {:.0} % of .noise", TOLERANCE * 100.0);
    } else {
        let _ = writeln!(
            text,
            "noise model: {} of {gated} gated figures differ from .noise by more than {:.0} %",
            misses.len(),
            TOLERANCE * 100.0
        );
    }
    (text, misses)
}
