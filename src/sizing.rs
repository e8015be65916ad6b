// ----------------------------------------------------------------------------
// sizing.rs : column sizing and its predictions from gm/ID tables
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::Path;

use crate::gmid::{Point, Table, CORNERS};
use crate::models::Flavour;
use crate::Error;

// ----------------------------------------------------------------------------
// Constants of the column
// ----------------------------------------------------------------------------

/// Supply, and the high level of RST and RS.
pub const VDD: f64 = 1.8;

/// Column load of every bench, and the wiring expected on the column.
pub const CLOAD: f64 = 4e-12;
pub const COLUMN_WIRING: f64 = 0.1e-12;

/// Every device is drawn in fingers of this width, the tables' width.
pub const FINGER_UM: f64 = 1.0;

/// Width of a source or drain strip of a finger, as the crate draws it.
pub const STRIP_UM: f64 = 0.29;

/// Electron charge and Boltzmann's constant.
pub const Q: f64 = 1.602_176_634e-19;
pub const K: f64 = 1.380_649e-23;

/// Band of the integrated noise.
pub const NOISE_BAND: (f64, f64) = (1e3, 100e6);

/// Corner frequency between the tabulated noise densities.
pub const NOISE_KNEE: (f64, f64) = (1e3, 1e6);

/// Drain-source voltage at which the tables give a switch's channel
/// conductance, which is read as id / vds there.
const TRIODE_VDS: f64 = 0.05;

/// n+ to p-well junction of the FD's strips, from the kit's diode model at
/// tt (cj, mj, pb, cjsw, mjsw, php), per um^2 and per um.
const JUNCTION: (f64, f64, f64, f64, f64, f64) = (1.35e-15, 0.44, 0.729, 3.6001e-17, 0.0009, 0.2);

/// Kit mismatch of the threshold, in V um, by flavour (sw_mm_vth0).
pub fn vth_mismatch(flavour: Flavour) -> f64 {
    match flavour {
        Flavour::Regular => 3.356e-3,
        Flavour::LowVt => 5.456e-3,
        Flavour::Native => 6.0e-3,
    }
}

// ----------------------------------------------------------------------------
// The sizing
// ----------------------------------------------------------------------------

/// A device of `fingers` fingers of `finger_um` at length `l` (um).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Device {
    pub fingers: u32,
    pub finger_um: f64,
    pub l: f64,
}

impl Device {
    pub fn width(&self) -> f64 {
        f64::from(self.fingers) * self.finger_um
    }
}

/// Every size and level of the pixel and the column load, chosen in one
/// place and read by the schematic and the layouts.
#[derive(Clone, Debug, PartialEq)]
pub struct ColumnSizing {
    pub sf: Device,
    /// nfet_01v8_lvt, or nfet_01v8 in the search.
    pub sf_flavour: Flavour,
    pub rs: Device,
    pub tx: Device,
    pub rst: Device,
    pub m6: Device,
    pub reference: Device,
    pub m7: Option<Device>,
    /// nfet_01v8_lvt, or nfet_01v8 for a weaker M7 at the same size.
    pub m7_flavour: Flavour,
    pub ibias: f64,
    pub vrst: f64,
    pub vtxh: f64,
    pub cfd_add: f64,
    pub cs: f64,
    pub photodiode_um: (f64, f64),
    pub filter_l_um: f64,
    pub filter_c_um: f64,
    pub t_reset: f64,
    /// Photodiode reset, RST and TX together at the start of the exposure.
    pub t_pdr: f64,
    pub t_shr: f64,
    pub t_shs: f64,
    /// Height of the full-signal FD above the photodiode barrier.
    pub fd_margin: f64,
}

/// The committed sizing, attempt 2 of Column sizing, section 7. The SF on
/// fingers of 0.15 um keeps its gate capacitance small, so the floating FD
/// follows the column less and the noise and the conversion gain both gain
/// margin; M6 and the reference are units of 1 x 8 um, whose low gm per
/// current keeps the mirror's noise down. M7 and M6's units are fixed here
/// as the share sweep's choice on the committed tables (M7 of 1 x 6 um low-Vt
/// with six units, 0.61 of the dark current at tt_27): the largest share
/// that holds every row's margin of SHARE_MARGINS, with the supply current's
/// three-sigma mismatch. A test holds the sweep to this choice, so a change
/// of the tables that moves it fails. The nonlinearity stays above its
/// limit at every share, through the photodiode's transfer lag.
pub fn chosen() -> ColumnSizing {
    ColumnSizing {
        sf: Device { fingers: 3, finger_um: 1.0, l: 0.15 },
        sf_flavour: Flavour::LowVt,
        rs: Device { fingers: 6, finger_um: 1.0, l: 0.15 },
        tx: Device { fingers: 1, finger_um: 1.0, l: 0.5 },
        rst: Device { fingers: 1, finger_um: 1.0, l: 0.5 },
        m6: Device { fingers: 6, finger_um: 1.0, l: 8.0 },
        reference: Device { fingers: 1, finger_um: 1.0, l: 8.0 },
        m7: Some(Device { fingers: 1, finger_um: 1.0, l: 6.0 }),
        m7_flavour: Flavour::LowVt,
        ibias: 0.5e-6,
        vrst: 1.8,
        vtxh: 1.25,
        cfd_add: 1.5e-15,
        cs: 0.5e-12,
        photodiode_um: (2.0, 2.0),
        filter_l_um: 1000.0,
        filter_c_um: 40.0,
        t_reset: 1e-6,
        t_pdr: 50e-9,
        t_shr: 500e-9,
        t_shs: 3.5e-6,
        fd_margin: 0.05,
    }
}

// ----------------------------------------------------------------------------
// Tables of one corner
// ----------------------------------------------------------------------------

/// The three flavours' tables at one corner, with its temperature.
pub struct Corner {
    pub name: String,
    pub kelvin: f64,
    pub regular: Table,
    pub low_vt: Table,
    pub native: Table,
}

impl Corner {
    pub fn open(folder: &Path, name: &str) -> Result<Corner, Error> {
        let celsius = match name.rsplit_once('_').map(|(_, t)| t) {
            Some("m40") => -40.0,
            Some("27") => 27.0,
            Some("85") => 85.0,
            _ => return Err(Error::Kit(format!("corner {name} has no temperature of -40, 27 or 85 C"))),
        };
        Ok(Corner {
            name: name.to_string(),
            kelvin: celsius + 273.15,
            regular: Table::open(folder, Flavour::Regular, name)?,
            low_vt: Table::open(folder, Flavour::LowVt, name)?,
            native: Table::open(folder, Flavour::Native, name)?,
        })
    }

    fn table(&self, flavour: Flavour) -> &Table {
        match flavour {
            Flavour::Regular => &self.regular,
            Flavour::LowVt => &self.low_vt,
            Flavour::Native => &self.native,
        }
    }
}

/// One device at a bias, scaled by its width.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub cgg: f64,
    pub cgs: f64,
    pub cgd: f64,
    pub vth: f64,
    pub vdsat: f64,
    pub noise_1k: f64,
    pub noise_1m: f64,
}

fn bias(corner: &Corner, flavour: Flavour, device: Device, vds: f64, vsb: f64, vgs: f64) -> Result<Bias, Error> {
    let p: Point = corner.table(flavour).at(device.finger_um, device.l, vds, vsb, vgs)?;
    let w = device.width();
    let id = p.id_w * w;
    let gm = p.gm_id * id;
    Ok(Bias {
        id,
        gm,
        gds: p.gds_id * id,
        gmb: p.gmb_gm * gm,
        cgg: p.cgg_w * w,
        cgs: p.cgs_w * w,
        cgd: p.cgd_w * w,
        vth: p.vth,
        vdsat: p.vdsat,
        noise_1k: p.sid_1k_w * w,
        noise_1m: p.sid_1m_w * w,
    })
}

/// One device carrying `id` at a bias, from the table's gate voltage for
/// that current, so that an operating point from ngspice reads the table at
/// its own current.
pub fn bias_at_current(corner: &Corner, flavour: Flavour, device: Device, vds: f64, vsb: f64, id: f64) -> Result<Bias, Error> {
    let vgs = corner.table(flavour).vgs_for_id_w(device.finger_um, device.l, vds, vsb, id / device.width())?;
    bias(corner, flavour, device, vds, vsb, vgs)
}

/// Bisection for a root of a falling or rising function on [lo, hi], which
/// must change sign there.
fn solve(lo: f64, hi: f64, what: &str, f: impl Fn(f64) -> Result<f64, Error>) -> Result<f64, Error> {
    let (mut lo, mut hi) = (lo, hi);
    let (flo, fhi) = (f(lo)?, f(hi)?);
    if flo.signum() == fhi.signum() {
        return Err(Error::Kit(format!("{what}: no solution between {lo:.3} and {hi:.3} V")));
    }
    let rising = flo < fhi;
    for _ in 0..60 {
        let mid = 0.5 * (lo + hi);
        let value = f(mid)?;
        if (value < 0.0) == rising {
            lo = mid;
        } else {
            hi = mid;
        }
    }
    Ok(0.5 * (lo + hi))
}

// ----------------------------------------------------------------------------
// Operating points
// ----------------------------------------------------------------------------

/// The column read at one FD level.
#[derive(Clone, Debug, PartialEq)]
pub struct Operating {
    pub fd: f64,
    pub source: f64,
    pub column: f64,
    pub sf: Bias,
    pub rs_conductance: f64,
    /// RS's transconductance with its body effect: its source is the column,
    /// so a falling column raises its gate drive.
    pub rs_gate: f64,
    pub m6: Bias,
    pub m7: Option<Bias>,
    pub reference_vgs: f64,
}

/// Gate voltage of the diode-connected reference at IBIAS.
fn reference_vgs(corner: &Corner, sizing: &ColumnSizing) -> Result<f64, Error> {
    let table = corner.table(Flavour::Regular);
    let id_w = sizing.ibias / sizing.reference.width();
    let mut vgs = table.vgs_for_id_w(sizing.reference.finger_um, sizing.reference.l, 0.6, 0.0, id_w)?;
    for _ in 0..20 {
        vgs = table.vgs_for_id_w(sizing.reference.finger_um, sizing.reference.l, vgs, 0.0, id_w)?;
    }
    Ok(vgs)
}

fn load_current(corner: &Corner, sizing: &ColumnSizing, vgs6: f64, column: f64) -> Result<(Bias, Option<Bias>), Error> {
    let m6 = bias(corner, Flavour::Regular, sizing.m6, column, 0.0, vgs6)?;
    // M7 below the table's lowest gate voltage is off: at that edge it
    // carries a few nA or less, against M6's microamperes (Column sizing,
    // section 2)
    let lowest = corner.table(sizing.m7_flavour).vgs_values()[0];
    let m7 = match sizing.m7 {
        Some(device) if column >= lowest => Some(bias(corner, sizing.m7_flavour, device, column, 0.0, column)?),
        Some(_) => Some(Bias { id: 0.0, gm: 0.0, gds: 0.0, gmb: 0.0, cgg: 0.0, cgs: 0.0, cgd: 0.0, vth: f64::NAN, vdsat: 0.0, noise_1k: 0.0, noise_1m: 0.0 }),
        None => None,
    };
    Ok((m6, m7))
}

/// Channel conductance of RS, on with its gate at VDD, its source at the
/// column.
/// RS's transconductance and body transconductance at its small drain
/// voltage, which scale with it in the linear region.
fn rs_gate(corner: &Corner, sizing: &ColumnSizing, column: f64, vds: f64) -> Result<f64, Error> {
    let on = bias(corner, Flavour::LowVt, sizing.rs, TRIODE_VDS, column, VDD - column)?;
    Ok((on.gm + on.gmb) * vds / TRIODE_VDS)
}

fn rs_conductance(corner: &Corner, sizing: &ColumnSizing, column: f64) -> Result<f64, Error> {
    let on = bias(corner, Flavour::LowVt, sizing.rs, TRIODE_VDS, column, VDD - column)?;
    Ok(on.id / TRIODE_VDS)
}

/// Margin of M6's drain-source voltage over its saturation voltage at the
/// lowest column level of the swing.
pub const SATURATION_MARGIN: f64 = 0.05;

/// Floor of the column's swing, which keeps RS's gate drive and the
/// follower's drain-source voltage inside the low-Vt table.
pub const COLUMN_FLOOR: f64 = 0.21;

/// Lowest column level of the swing: M6's saturation voltage there, with
/// its margin, and never below COLUMN_FLOOR.
pub fn lowest_column(corner: &Corner, sizing: &ColumnSizing) -> Result<f64, Error> {
    let vgs6 = reference_vgs(corner, sizing)?;
    let mut column = 0.3;
    for _ in 0..20 {
        let m6 = bias(corner, Flavour::Regular, sizing.m6, column, 0.0, vgs6)?;
        column = (m6.vdsat + SATURATION_MARGIN).max(COLUMN_FLOOR);
    }
    Ok(column)
}

/// FD level at which the column sits at `column`: the follower's gate for
/// the load's current at its source.
pub fn fd_at_column(corner: &Corner, sizing: &ColumnSizing, column: f64) -> Result<f64, Error> {
    let vgs6 = reference_vgs(corner, sizing)?;
    let (m6, m7) = load_current(corner, sizing, vgs6, column)?;
    let current = m6.id + m7.map_or(0.0, |b| b.id);
    let source = column + current / rs_conductance(corner, sizing, column)?;
    let table = corner.table(sizing.sf_flavour);
    let vgs = table.vgs_for_id_w(sizing.sf.finger_um, sizing.sf.l, VDD - source, source, current / sizing.sf.width())?;
    Ok(source + vgs)
}

pub fn operating(corner: &Corner, sizing: &ColumnSizing, fd: f64) -> Result<Operating, Error> {
    let vgs6 = reference_vgs(corner, sizing)?;
    let source_of = |column: f64| -> Result<(f64, f64), Error> {
        let (m6, m7) = load_current(corner, sizing, vgs6, column)?;
        let current = m6.id + m7.map_or(0.0, |b| b.id);
        let grs = rs_conductance(corner, sizing, column)?;
        Ok((column + current / grs, current))
    };
    let table = corner.table(sizing.sf_flavour);
    let lowest_vgs = table.vgs_values()[0];
    let balance = |column: f64| -> Result<f64, Error> {
        let (source, load) = source_of(column)?;
        // below the table's lowest VGS the follower is off for the solver,
        // whose answer must itself lie inside the table
        if fd - source < lowest_vgs {
            return Ok(-load);
        }
        let sf = bias(corner, sizing.sf_flavour, sizing.sf, VDD - source, source, fd - source)?;
        Ok(sf.id - load)
    };
    let column = solve(lowest_vgs, (fd - lowest_vgs).min(1.2), "column level", balance)?;
    let (source, _) = source_of(column)?;
    let sf = bias(corner, sizing.sf_flavour, sizing.sf, VDD - source, source, fd - source)?;
    let (m6, m7) = load_current(corner, sizing, vgs6, column)?;
    Ok(Operating {
        fd,
        source,
        column,
        sf,
        rs_conductance: rs_conductance(corner, sizing, column)?,
        rs_gate: rs_gate(corner, sizing, column, source - column)?,
        m6,
        m7,
        reference_vgs: vgs6,
    })
}

// ----------------------------------------------------------------------------
// Small signal with the FD floating
// ----------------------------------------------------------------------------

/// Conductances and capacitances of a read at one operating point.
#[derive(Clone, Debug, PartialEq)]
pub struct SmallSignal {
    /// Load on the column: M7 and the output conductance of M6.
    pub g_load: f64,
    /// The follower and RS in series, seen from the column, FD driven.
    pub g_source: f64,
    /// Column capacitance: cload, CS, wiring and M7's gate.
    pub c_column: f64,
    /// v(col)/v(fd) and v(source)/v(fd) at low frequency.
    pub gain: f64,
    pub source_gain: f64,
    /// FD capacitance with the SF gate following its source.
    pub cfd: f64,
    /// Share of the FD capacitance that is the SF's gate-source.
    pub k: f64,
    /// FD capacitance with the follower's source held, as on a fast edge.
    pub cfd_edge: f64,
    pub bandwidth: f64,
    pub bandwidth_charge: f64,
}

/// Capacitance of an n+ to p-well junction of `area` um^2 and `perimeter`
/// um at a reverse bias, from the kit's diode model at tt.
pub fn junction_capacitance(area: f64, perimeter: f64, reverse: f64) -> f64 {
    let (cj, mj, pb, cjsw, mjsw, php) = JUNCTION;
    cj * area / (1.0 + reverse / pb).powf(mj) + cjsw * perimeter / (1.0 + reverse / php).powf(mjsw)
}

/// FD junctions of the TX drain and RST source strips at a reverse bias.
fn fd_junction(sizing: &ColumnSizing, reverse: f64) -> f64 {
    [sizing.tx, sizing.rst]
        .iter()
        .map(|device| {
            let area = STRIP_UM * device.width();
            let perimeter = 2.0 * (STRIP_UM + device.width());
            junction_capacitance(area, perimeter, reverse)
        })
        .sum()
}

/// Overlaps of the off TX and RST on the FD, from their tables at VGS 0.
fn fd_overlaps(corner: &Corner, sizing: &ColumnSizing, fd: f64) -> Result<f64, Error> {
    let tx = bias(corner, Flavour::Regular, sizing.tx, 1.0_f64.min(fd), 0.0, 0.2)?;
    Ok(tx.cgd + rst_overlap(corner, sizing)?)
}

pub fn small_signal(corner: &Corner, sizing: &ColumnSizing, op: &Operating) -> Result<SmallSignal, Error> {
    let g4 = op.sf.gm + op.sf.gmb + op.sf.gds;
    let (grs, gx) = (op.rs_conductance, op.rs_gate);
    let g_load = op.m6.gds + op.m7.map_or(0.0, |m7| m7.gm + m7.gds);
    let g_source = g4 * (grs + gx) / (g4 + grs);
    let gain = op.sf.gm / (g4 * (1.0 + (g_load + gx) / grs) + g_load);
    let source_gain = gain * (1.0 + (g_load + gx) / grs);
    let c_column = CLOAD + sizing.cs + COLUMN_WIRING + op.m7.map_or(0.0, |m7| m7.cgg);

    let c_gate_rest = op.sf.cgd + (op.sf.cgg - op.sf.cgs - op.sf.cgd).max(0.0);
    let c_other = c_gate_rest + fd_overlaps(corner, sizing, op.fd)? + fd_junction(sizing, op.fd) + sizing.cfd_add;
    let cfd = op.sf.cgs * (1.0 - source_gain) + c_other;
    let k = op.sf.cgs / (op.sf.cgs + c_other);

    let bandwidth = (g_load + g_source) / (2.0 * PI * c_column);
    let g4_floating = op.sf.gm * (1.0 - k) + op.sf.gmb + op.sf.gds;
    let g_floating = g4_floating * (grs + gx) / (g4_floating + grs);
    let bandwidth_charge = (g_load + g_floating) / (2.0 * PI * c_column);
    Ok(SmallSignal {
        g_load,
        g_source,
        c_column,
        gain,
        source_gain,
        cfd,
        k,
        cfd_edge: op.sf.cgs + c_other,
        bandwidth,
        bandwidth_charge,
    })
}

// ----------------------------------------------------------------------------
// Noise
// ----------------------------------------------------------------------------

/// Thermal density and flicker density at 1 kHz of a drain current noise
/// given at 1 kHz and 1 MHz, for a density of S_th + S_1k (1 kHz / f)^ef
/// with the flicker exponent ef. The sizing takes ef as 1.
pub fn split_noise(at_1k: f64, at_1m: f64, exponent: f64) -> (f64, f64) {
    let ratio = (NOISE_KNEE.0 / NOISE_KNEE.1).powf(exponent);
    let flicker = ((at_1k - at_1m) / (1.0 - ratio)).max(0.0);
    ((at_1m - flicker * ratio).max(0.0), flicker)
}

/// Integrated output noise at the column in V rms, the FD floating.
pub fn integrated_noise(corner: &Corner, sizing: &ColumnSizing, op: &Operating, ss: &SmallSignal) -> Result<f64, Error> {
    Ok(noise_terms(corner, sizing, op, ss)?.total().sqrt())
}

/// Each source's share of the integrated output noise at the column, in V^2.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NoiseTerms {
    pub sf_thermal: f64,
    pub sf_flicker: f64,
    pub rs: f64,
    pub m6: f64,
    /// Zero without M7.
    pub m7: f64,
    /// The reference and the filter resistor, through the filter on M6's gate.
    pub mirror: f64,
}

impl NoiseTerms {
    pub fn total(&self) -> f64 {
        self.sf_thermal + self.sf_flicker + self.rs + self.m6 + self.m7 + self.mirror
    }
}

/// Trapezoidal integral of a density over NOISE_BAND on a log scale.
pub fn integrate(density: impl Fn(f64) -> f64) -> f64 {
    let steps = 4000;
    let (f_lo, f_hi) = NOISE_BAND;
    let ratio = (f_hi / f_lo).ln() / steps as f64;
    let mut total = 0.0;
    let mut previous: Option<(f64, f64)> = None;
    for i in 0..=steps {
        let f = f_lo * (ratio * i as f64).exp();
        let value = density(f);
        if let Some((f0, v0)) = previous {
            total += 0.5 * (value + v0) * (f - f0);
        }
        previous = Some((f, value));
    }
    total
}

pub fn noise_terms(corner: &Corner, sizing: &ColumnSizing, op: &Operating, ss: &SmallSignal) -> Result<NoiseTerms, Error> {
    let grs = op.rs_conductance;
    let g4 = op.sf.gm * (1.0 - ss.k) + op.sf.gmb + op.sf.gds;
    let g_total = ss.g_load + g4 * (grs + op.rs_gate) / (g4 + grs);
    let kt4 = 4.0 * K * corner.kelvin;
    let z2 = |f: f64| 1.0 / (g_total * g_total + (2.0 * PI * f * ss.c_column).powi(2));

    // thermal and flicker parts of a channel at the column
    let thermal = |at_1k: f64, at_1m: f64, gain: f64| {
        let density = split_noise(at_1k, at_1m, 1.0).0 * gain * gain;
        integrate(|f| density * z2(f))
    };
    let flicker = |at_1k: f64, at_1m: f64, gain: f64| {
        let density = split_noise(at_1k, at_1m, 1.0).1 * gain * gain;
        integrate(|f| density * NOISE_KNEE.0 / f * z2(f))
    };
    let channel = |bias: &Bias| thermal(bias.noise_1k, bias.noise_1m, 1.0) + flicker(bias.noise_1k, bias.noise_1m, 1.0);

    // mirror
    let reference = bias(corner, Flavour::Regular, sizing.reference, op.reference_vgs, 0.0, op.reference_vgs)?;
    let mirror = op.m6.gm / reference.gm;
    let resistance = filter_resistance(sizing.filter_l_um);
    let filter_pole = 1.0 / (2.0 * PI * (resistance + 1.0 / reference.gm) * filter_capacitance(sizing.filter_c_um));
    let resistor_noise = kt4 * resistance * op.m6.gm * op.m6.gm;
    let (reference_thermal, reference_flicker) = split_noise(reference.noise_1k, reference.noise_1m, 1.0);
    let mirror_density = |f: f64| {
        let filtered = 1.0 / (1.0 + (f / filter_pole).powi(2));
        ((reference_thermal + reference_flicker * NOISE_KNEE.0 / f) * mirror * mirror + resistor_noise) * filtered * z2(f)
    };

    let sf_gain = grs / (g4 + grs);
    Ok(NoiseTerms {
        sf_thermal: thermal(op.sf.noise_1k, op.sf.noise_1m, sf_gain),
        sf_flicker: flicker(op.sf.noise_1k, op.sf.noise_1m, sf_gain),
        rs: thermal(kt4 * grs, kt4 * grs, g4 / (g4 + grs)),
        m6: channel(&op.m6),
        m7: op.m7.as_ref().map_or(0.0, channel),
        mirror: integrate(mirror_density),
    })
}

/// res_high_po_0p35 of one segment, from the kit's model at tt.
pub fn filter_resistance(l_um: f64) -> f64 {
    let weff = 0.35 - 0.001 - 0.0672 * (0.69 - 0.35);
    345.8312 / (weff + 0.1558) + 325.0 * (l_um + 0.247) / weff
}

/// cap_mim_m3_1 of one square unit, from the kit's model at tt.
pub fn filter_capacitance(side_um: f64) -> f64 {
    2e-15 * (side_um + 0.15).powi(2)
}

// ----------------------------------------------------------------------------
// Levels
// ----------------------------------------------------------------------------

/// FD after the reset pulse from the full-signal level, less the RST gate's
/// feedthrough as RST falls to 0 V and half of the channel charge it holds.
pub fn fd_after_reset(corner: &Corner, sizing: &ColumnSizing, start: f64, cfd: f64) -> Result<f64, Error> {
    let mut fd = start;
    let mut time = 0.0;
    while time < sizing.t_reset {
        let vds = sizing.vrst - fd;
        if vds <= TRIODE_VDS {
            break;
        }
        let rst = bias(corner, Flavour::Native, sizing.rst, vds, fd, VDD - fd)?;
        let rate = rst.id / cfd;
        let dt = (STEP_VOLTS / rate).min(sizing.t_reset - time);
        fd += rate * dt;
        time += dt;
    }
    // half the channel charge left under RST goes to the FD as it turns off
    let fd = fd.min(sizing.vrst - TRIODE_VDS);
    let on = bias(corner, Flavour::Native, sizing.rst, TRIODE_VDS, fd, VDD - fd)?;
    let channel = (on.cgg - rst_overlap(corner, sizing)? * 2.0).max(0.0) * (VDD - fd - on.vth).max(0.0);
    Ok(fd - VDD * rst_overlap(corner, sizing)? / cfd - 0.5 * channel / cfd)
}

/// RST's gate capacitance to the FD once it is off: the native device at
/// the table's lowest gate voltage, where the channel is gone and only the
/// overlap remains.
fn rst_overlap(corner: &Corner, sizing: &ColumnSizing) -> Result<f64, Error> {
    let off = corner.table(Flavour::Native).vgs_values()[0];
    Ok(bias(corner, Flavour::Native, sizing.rst, TRIODE_VDS, 0.0, off)?.cgs)
}

/// Largest change of a node in one step of a transient.
const STEP_VOLTS: f64 = 1e-3;

/// Transfer time of the read sequence, over which the barrier is read.
pub const T_TRANSFER: f64 = 300e-9;

/// Photodiode level that a full photodiode reaches through TX, its gate at
/// VTXH and its drain at VRST, after TX has conducted for `time`. The
/// charging is followed from 0.2 V, where TX is still far in strong
/// inversion, so that its drain-source voltage stays inside the table.
pub fn photodiode_level(corner: &Corner, sizing: &ColumnSizing, time: f64) -> Result<f64, Error> {
    let mut pd = 0.2;
    let mut elapsed = 0.0;
    while elapsed < time {
        let tx = bias(corner, Flavour::Regular, sizing.tx, sizing.vrst - pd, pd, sizing.vtxh - pd)?;
        let rate = tx.id / photodiode_capacitance(sizing, pd);
        let dt = (STEP_VOLTS / rate).min(time - elapsed);
        pd += rate * dt;
        elapsed += dt;
    }
    Ok(pd)
}

/// The barrier: the level at the end of one transfer from a full photodiode.
pub fn barrier(corner: &Corner, sizing: &ColumnSizing) -> Result<f64, Error> {
    photodiode_level(corner, sizing, T_TRANSFER)
}

pub fn photodiode_capacitance(sizing: &ColumnSizing, reverse: f64) -> f64 {
    let (w, h) = sizing.photodiode_um;
    junction_capacitance(w * h, 2.0 * (w + h), reverse)
}

/// Electrons that the transfer bench's lit frames lose against its dark
/// point. TX ends every transfer in weak inversion, so the photodiode keeps
/// rising while TX conducts again: a lit frame ends one transfer above a
/// full photodiode, while the photodiode before it has conducted through a
/// lit transfer, a dark read and two photodiode resets, and the dark point
/// through a transfer and two resets. Both differences are taken on the
/// photodiode's own charging curve.
pub fn transfer_lag(corner: &Corner, sizing: &ColumnSizing) -> Result<f64, Error> {
    let once = photodiode_level(corner, sizing, T_TRANSFER)?;
    let before_dark = photodiode_level(corner, sizing, T_TRANSFER + 2.0 * sizing.t_pdr)?;
    let before_lit = photodiode_level(corner, sizing, 2.0 * T_TRANSFER + 2.0 * sizing.t_pdr)?;
    let capacitance = photodiode_capacitance(sizing, once);
    Ok(capacitance * ((before_lit - once) + (before_lit - before_dark)) / Q)
}

/// Electrons a lit frame of the transfer bench adds over the one before.
pub const TRANSFER_STEP: f64 = 2500.0;

/// Largest deviation from the least-squares line over the transfer bench's
/// frames, as a fraction of the swing: the incremental gain rises linearly
/// from `cg_dark` to `cg_full` (V/e-) over `swing` (V), and each lit frame
/// loses `lag` electrons against the dark point.
pub fn transfer_nonlinearity(cg_dark: f64, cg_full: f64, swing: f64, lag: f64, step: f64) -> f64 {
    let span = 2.0 * swing / (cg_dark + cg_full);
    if !(span > 0.0 && span.is_finite() && lag.is_finite() && step > 0.0) {
        return f64::NAN;
    }
    let level = |x: f64| {
        let x = x.clamp(0.0, span);
        cg_dark * x + (cg_full - cg_dark) * x * x / (2.0 * span)
    };
    let frames = (span / step).floor().max(2.0) as usize;
    let points: Vec<(f64, f64)> = (0..=frames)
        .map(|k| {
            let x = k as f64 * step;
            (x, if k == 0 { 0.0 } else { level(x - lag) })
        })
        .collect();
    let n = points.len() as f64;
    let mean_x = points.iter().map(|p| p.0).sum::<f64>() / n;
    let mean_y = points.iter().map(|p| p.1).sum::<f64>() / n;
    let sxx: f64 = points.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
    let slope = points.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum::<f64>() / sxx;
    let intercept = mean_y - slope * mean_x;
    let deviation = points.iter().map(|p| (p.1 - intercept - slope * p.0).abs()).fold(0.0, f64::max);
    deviation / points[frames].1
}

// ----------------------------------------------------------------------------
// Predictions at one corner
// ----------------------------------------------------------------------------

/// Every figure that the sizing predicts at one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    pub corner: String,
    pub dark: Operating,
    pub full: Operating,
    pub dark_ss: SmallSignal,
    pub full_ss: SmallSignal,
    pub barrier: f64,
    pub fd_reset: f64,
    pub noise: f64,
    pub conversion_gain: f64,
    pub slope_ratio: f64,
    /// Electrons that the photodiode's lit frames lose against its dark point.
    pub transfer_lag: f64,
    pub nonlinearity: f64,
    pub swing: f64,
    pub supply: f64,
    pub supply_sigma: f64,
    pub slew: f64,
    pub shs_needed: f64,
    /// Seven charge-response time constants at the dark level.
    pub shr_needed: f64,
    pub gm_per_cfd: f64,
    /// Dark bandwidth with M7 removed, where the column without it stays
    /// inside the tables.
    pub bandwidth_no_m7: Option<f64>,
}

/// Every figure at one corner. A NaN or infinite figure is refused with
/// its name and the corner.
pub fn predict(corner: &Corner, sizing: &ColumnSizing) -> Result<Prediction, Error> {
    let prediction = unchecked_prediction(corner, sizing)?;
    refuse_non_finite(&prediction)?;
    Ok(prediction)
}

fn unchecked_prediction(corner: &Corner, sizing: &ColumnSizing) -> Result<Prediction, Error> {
    // the FD capacitance first at the plan's level, then at the predicted one
    let mut fd_reset = sizing.vrst - 0.1;
    let barrier = barrier(corner, sizing)?;
    let full_fd = (barrier + sizing.fd_margin).max(fd_at_column(corner, sizing, lowest_column(corner, sizing)?)?);
    for _ in 0..3 {
        let op = operating(corner, sizing, fd_reset)?;
        let cfd = small_signal(corner, sizing, &op)?.cfd_edge;
        fd_reset = fd_after_reset(corner, sizing, full_fd, cfd)?;
    }

    let dark = operating(corner, sizing, fd_reset)?;
    let full = operating(corner, sizing, full_fd)?;
    let dark_ss = small_signal(corner, sizing, &dark)?;
    let full_ss = small_signal(corner, sizing, &full)?;
    let noise = integrated_noise(corner, sizing, &dark, &dark_ss)?;

    let cg_dark = dark_ss.gain * Q / dark_ss.cfd;
    let cg_full = full_ss.gain * Q / full_ss.cfd;
    let slope_ratio = cg_full / cg_dark;
    let lag = transfer_lag(corner, sizing)?;
    let swing = dark.column - full.column;
    let nonlinearity = transfer_nonlinearity(cg_dark, cg_full, swing, lag, TRANSFER_STEP);

    // slew of the column from dark to full on M6 and M7 alone
    let vgs6 = dark.reference_vgs;
    let steps = 200;
    let dv = (dark.column - full.column) / steps as f64;
    let mut slew = 0.0;
    for i in 0..steps {
        let v = dark.column - (i as f64 + 0.5) * dv;
        let (m6, m7) = load_current(corner, sizing, vgs6, v)?;
        slew += dark_ss.c_column * dv / (m6.id + m7.map_or(0.0, |b| b.id));
    }
    let tau_full = 1.0 / (2.0 * PI * full_ss.bandwidth_charge);
    let shs_needed = slew + 7.0 * tau_full;

    let without = ColumnSizing { m7: None, ..sizing.clone() };
    let bandwidth_no_m7 = match operating(corner, &without, fd_reset) {
        Ok(op) => Some(small_signal(corner, &without, &op)?.bandwidth),
        Err(_) => None,
    };

    Ok(Prediction {
        corner: corner.name.clone(),
        barrier,
        fd_reset,
        noise,
        conversion_gain: cg_dark,
        slope_ratio,
        transfer_lag: lag,
        nonlinearity,
        swing: dark.column - full.column,
        supply: dark.sf.id + sizing.ibias,
        supply_sigma: supply_sigma(sizing, &dark, &dark_ss),
        slew,
        shs_needed,
        shr_needed: 7.0 / (2.0 * PI * dark_ss.bandwidth_charge),
        gm_per_cfd: dark.sf.gm / dark_ss.cfd,
        bandwidth_no_m7,
        dark,
        full,
        dark_ss,
        full_ss,
    })
}

/// Sigma of the column's supply current from the kit's threshold mismatch
/// of the SF, M7, M6 and the reference, the FD held.
pub fn supply_sigma(sizing: &ColumnSizing, op: &Operating, ss: &SmallSignal) -> f64 {
    let sigma = |flavour: Flavour, device: Device| vth_mismatch(flavour) / (device.width() * device.l).sqrt();
    let g_total = ss.g_load + ss.g_source;
    let g4 = op.sf.gm + op.sf.gmb + op.sf.gds;
    let sf = op.sf.gm * op.rs_conductance / (g4 + op.rs_conductance) * ss.g_load / g_total;
    let load = ss.g_source / g_total;
    let mut variance = (sf * sigma(sizing.sf_flavour, sizing.sf)).powi(2);
    variance += (load * op.m6.gm * sigma(Flavour::Regular, sizing.m6)).powi(2);
    variance += (load * op.m6.gm * sigma(Flavour::Regular, sizing.reference)).powi(2);
    if let (Some(m7), Some(device)) = (op.m7, sizing.m7) {
        variance += (load * m7.gm * sigma(sizing.m7_flavour, device)).powi(2);
    }
    variance.sqrt()
}

/// Predictions at every corner, from the tables in `folder`.
pub fn predict_all(folder: &Path, sizing: &ColumnSizing) -> Result<BTreeMap<String, Prediction>, Error> {
    let all = unchecked_predictions(folder, sizing)?;
    for prediction in all.values() {
        refuse_non_finite(prediction)?;
    }
    Ok(all)
}

fn unchecked_predictions(folder: &Path, sizing: &ColumnSizing) -> Result<BTreeMap<String, Prediction>, Error> {
    let mut all = BTreeMap::new();
    for name in CORNERS {
        let corner = Corner::open(folder, name)?;
        let prediction = unchecked_prediction(&corner, sizing)
            .map_err(|err| Error::Kit(format!("sizing at {name}: {err}")))?;
        all.insert(name.to_string(), prediction);
    }
    Ok(all)
}

// ----------------------------------------------------------------------------
// Finite figures
// ----------------------------------------------------------------------------

/// Every figure of a prediction by name, the binding rows first.
fn named_figures(p: &Prediction) -> Vec<(String, f64)> {
    let mut figures: Vec<(String, f64)> = ROWS.iter().map(|(row, _, _)| (row.to_string(), row_figure(row, p))).collect();
    let mut add = |name: &str, value: f64| figures.push((name.to_string(), value));

    // levels and rows' parts
    add("fd_reset", p.fd_reset);
    add("barrier", p.barrier);
    add("noise", p.noise);
    add("slope_ratio", p.slope_ratio);
    add("transfer_lag", p.transfer_lag);
    add("supply", p.supply);
    add("supply_sigma", p.supply_sigma);
    add("slew", p.slew);
    add("shs_needed", p.shs_needed);
    add("shr_needed", p.shr_needed);
    add("gm_per_cfd", p.gm_per_cfd);
    if let Some(bandwidth) = p.bandwidth_no_m7 {
        add("bandwidth_no_m7", bandwidth);
    }

    // operating points and small signal
    for (level, op, ss) in [("dark", &p.dark, &p.dark_ss), ("full", &p.full, &p.full_ss)] {
        for (name, value) in [
            ("fd", op.fd),
            ("source", op.source),
            ("column", op.column),
            ("rs_conductance", op.rs_conductance),
            ("rs_gate", op.rs_gate),
            ("reference_vgs", op.reference_vgs),
            ("g_load", ss.g_load),
            ("g_source", ss.g_source),
            ("c_column", ss.c_column),
            ("gain", ss.gain),
            ("source_gain", ss.source_gain),
            ("cfd", ss.cfd),
            ("k", ss.k),
            ("cfd_edge", ss.cfd_edge),
            ("bandwidth", ss.bandwidth),
            ("bandwidth_charge", ss.bandwidth_charge),
        ] {
            add(&format!("{level} {name}"), value);
        }
        for (device, bias) in [("sf", Some(op.sf)), ("m6", Some(op.m6)), ("m7", op.m7)] {
            let Some(b) = bias else { continue };
            for (name, value) in [
                ("id", b.id),
                ("gm", b.gm),
                ("gds", b.gds),
                ("gmb", b.gmb),
                ("cgg", b.cgg),
                ("cgs", b.cgs),
                ("cgd", b.cgd),
                ("vdsat", b.vdsat),
                ("noise_1k", b.noise_1k),
                ("noise_1m", b.noise_1m),
            ] {
                add(&format!("{level} {device} {name}"), value);
            }
            // an M7 below the table is off and has no threshold
            if b.id != 0.0 {
                add(&format!("{level} {device} vth"), b.vth);
            }
        }
    }
    figures
}

/// Refuses a prediction that holds a NaN or infinite figure, naming the
/// figure (a binding row where one is) and the corner.
pub fn refuse_non_finite(p: &Prediction) -> Result<(), Error> {
    for (name, value) in named_figures(p) {
        finite(&name, &p.corner, value)?;
    }
    Ok(())
}

// ----------------------------------------------------------------------------
// Views of the sizing
// ----------------------------------------------------------------------------

/// The sizing as the .param lines of the schematic-level deck.
pub fn params_text(sizing: &ColumnSizing) -> String {
    let device = |name: &str, d: Device| {
        format!(".param {name}_nf = {}\n.param {name}_fw = {}\n.param {name}_l = {}\n", d.fingers, d.finger_um, d.l)
    };
    let m7 = sizing.m7.unwrap_or(Device { fingers: 0, finger_um: 1.0, l: 2.0 });
    let mut text = String::from("* column sizing, written by ferry size\n");
    text += &format!(".param vdd = {VDD}\n.param vrst = {}\n.param vtxh = {}\n.param ibias = {:e}\n", sizing.vrst, sizing.vtxh, sizing.ibias);
    text += &device("sf", sizing.sf);
    text += &device("rs", sizing.rs);
    text += &device("tx", sizing.tx);
    text += &device("rst", sizing.rst);
    text += &device("m6", sizing.m6);
    text += &format!(".param ref_nf = {}\n.param ref_fw = {}\n", sizing.reference.fingers, sizing.reference.finger_um);
    text += &device("m7", m7);
    text += &format!(".param cfd_add = {:e}\n.param cs = {:e}\n.param cload = {CLOAD:e}\n", sizing.cfd_add, sizing.cs);
    text += &format!(".param pd_w = {}\n.param pd_h = {}\n", sizing.photodiode_um.0, sizing.photodiode_um.1);
    text += &format!(".param filt_l = {}\n.param filt_c = {}\n", sizing.filter_l_um, sizing.filter_c_um);
    text += &format!(".param t_reset = {:e}\n.param fd_margin = {}\n", sizing.t_reset, sizing.fd_margin);
    text += &format!(".param col_floor = {COLUMN_FLOOR}\n");
    text
}

/// Predicted figures that the schematic-level deck measures too, by corner.
pub fn compared_figures(p: &Prediction) -> Vec<(&'static str, f64)> {
    let mut figures = vec![
        ("sf_id_a", p.dark.sf.id),
        ("sf_gm_s", p.dark.sf.gm),
        ("sf_gmb_s", p.dark.sf.gmb),
        ("sf_cgs_f", p.dark.sf.cgs),
    ];
    if let Some(m7) = p.dark.m7 {
        figures.extend([("m7_id_a", m7.id), ("m7_gm_s", m7.gm), ("m7_gmb_s", m7.gmb), ("m7_cgs_f", m7.cgs)]);
    }
    figures.extend([
        ("bw_hz", p.dark_ss.bandwidth),
        ("out_uvrms", p.noise * 1e6),
        ("a_dark", p.dark_ss.gain),
        ("a_full", p.full_ss.gain),
        ("cfd_dark_f", p.dark_ss.cfd),
        ("cfd_full_f", p.full_ss.cfd),
    ]);
    figures
}

/// Worst corner of each budget, by its predicted figure, with the figure.
pub fn worst_corners(all: &BTreeMap<String, Prediction>) -> Result<Vec<(&'static str, String, f64)>, Error> {
    let pick = |name: &'static str, value: &dyn Fn(&Prediction) -> f64, high_is_bad: bool| {
        let mut worst: Option<(&String, f64)> = None;
        for (corner, p) in all {
            let v = finite(name, corner, value(p))?;
            let worse = match worst {
                None => true,
                Some((_, w)) => if high_is_bad { v > w } else { v < w },
            };
            if worse {
                worst = Some((corner, v));
            }
        }
        Ok(worst.map(|(corner, v)| (name, corner.clone(), v)))
    };
    let picked: Vec<Option<_>> = [
        pick("bandwidth", &|p| p.dark_ss.bandwidth, false),
        pick("integrated_noise", &|p| p.noise, true),
        pick("conversion_gain", &|p| p.conversion_gain, false),
        pick("output_swing", &|p| p.swing, false),
        pick("nonlinearity", &|p| p.nonlinearity, true),
        pick("supply_current", &|p| p.supply + 3.0 * p.supply_sigma, true),
    ]
    .into_iter()
    .collect::<Result<_, Error>>()?;
    Ok(picked.into_iter().flatten().collect())
}

/// Predictions as JSON for the comparison with the deck: every corner's
/// compared figures, the corners to compare at (tt_27 and each budget's
/// worst) and the supply current's sigma at tt_27.
pub fn predictions_json(all: &BTreeMap<String, Prediction>) -> Result<String, Error> {
    let mut text = String::from("{\n  \"corners\": {\n");
    let mut corners = Vec::new();
    for (name, p) in all {
        let mut figures = Vec::new();
        for (key, value) in compared_figures(p) {
            figures.push(format!("\"{key}\": {:e}", finite(key, name, value)?));
        }
        corners.push(format!("    \"{name}\": {{{}}}", figures.join(", ")));
    }
    text += &corners.join(",\n");
    text += "\n  },\n";
    let mut compare = vec!["tt_27".to_string()];
    for (_, corner, _) in worst_corners(all)? {
        if !compare.contains(&corner) {
            compare.push(corner);
        }
    }
    let quoted: Vec<String> = compare.iter().map(|c| format!("\"{c}\"")).collect();
    text += &format!("  \"compare_at\": [{}],\n", quoted.join(", "));
    let tt = all.get("tt_27").ok_or_else(|| Error::Kit("predictions hold no tt_27 for the supply current's sigma".to_string()))?;
    let sigma = finite("supply_sigma", "tt_27", tt.supply_sigma)?;
    text += &format!("  \"idd_sigma_a\": {sigma:e}\n}}\n");
    Ok(text)
}

/// A table of the predicted figures of every budget at every corner.
pub fn table_text(all: &BTreeMap<String, Prediction>) -> String {
    let mut text = format!(
        "{:<8} {:>7} {:>7} {:>7} {:>7} {:>8} {:>8} {:>7} {:>6} {:>7} {:>6} {:>7} {:>7} {:>7} {:>7}\n",
        "corner", "fd_rst", "barr", "col_dk", "col_fl", "bw_MHz", "bw_noM7", "noise", "cg", "r", "lag_e", "nl_%", "swing", "idd_uA", "shs_us"
    );
    for (name, p) in all {
        text += &format!(
            "{:<8} {:>7.3} {:>7.3} {:>7.3} {:>7.3} {:>8.2} {:>8} {:>7.1} {:>6.1} {:>7.3} {:>6.0} {:>7.2} {:>7.3} {:>7.2} {:>7.2}\n",
            name,
            p.fd_reset,
            p.barrier,
            p.dark.column,
            p.full.column,
            p.dark_ss.bandwidth / 1e6,
            p.bandwidth_no_m7.map_or("-".to_string(), |b| format!("{:.2}", b / 1e6)),
            p.noise * 1e6,
            p.conversion_gain * 1e6,
            p.slope_ratio,
            p.transfer_lag,
            p.nonlinearity * 100.0,
            p.swing,
            (p.supply + 3.0 * p.supply_sigma) * 1e6,
            p.shs_needed * 1e6,
        );
    }
    text
}

// ----------------------------------------------------------------------------
// Budgets and the share of M7
// ----------------------------------------------------------------------------

/// The binding rows of the specification, as the limits file gives them:
/// name, limit, and whether the figure must stay below it.
pub const ROWS: [(&str, f64, bool); 6] = [
    ("integrated_noise", 60.0, true),
    ("bandwidth", 4.0, false),
    ("conversion_gain", 20.0, false),
    ("output_swing", 0.5, false),
    ("nonlinearity", 2.0, true),
    ("supply_current", 12.0, true),
];

/// A row's predicted figure in the specification's unit.
pub fn row_figure(row: &str, p: &Prediction) -> f64 {
    match row {
        "integrated_noise" => p.noise * 1e6,
        "bandwidth" => p.dark_ss.bandwidth / 1e6,
        "conversion_gain" => p.conversion_gain * 1e6,
        "output_swing" => p.swing,
        "nonlinearity" => p.nonlinearity * 100.0,
        "supply_current" => (p.supply + 3.0 * p.supply_sigma) * 1e6,
        _ => f64::NAN,
    }
}

/// Margin of a figure to its limit, as a fraction of the limit: positive
/// where the row holds.
pub fn margin(limit: f64, below: bool, figure: f64) -> f64 {
    if below {
        (limit - figure) / limit
    } else {
        (figure - limit) / limit
    }
}

/// A figure at one corner, refused where it is NaN or infinite. A NaN
/// compares false with every limit and every other corner, so it would
/// otherwise pass as met or be passed over as the worst corner.
fn finite(row: &str, corner: &str, figure: f64) -> Result<f64, Error> {
    if figure.is_finite() {
        Ok(figure)
    } else {
        Err(Error::Kit(format!("{row} at {corner} is predicted as {figure}, not a finite number")))
    }
}

/// Worst corner and its margin for each row.
pub fn row_margins(all: &BTreeMap<String, Prediction>) -> Result<Vec<(&'static str, String, f64, f64)>, Error> {
    let mut margins = Vec::new();
    for &(row, limit, below) in &ROWS {
        let mut worst: Option<(&String, f64, f64)> = None;
        for (corner, p) in all {
            let figure = finite(row, corner, row_figure(row, p))?;
            let m = margin(limit, below, figure);
            if worst.map_or(true, |(_, _, w)| m < w) {
                worst = Some((corner, figure, m));
            }
        }
        margins.extend(worst.map(|(corner, figure, m)| (row, corner.clone(), figure, m)));
    }
    Ok(margins)
}

/// One point of the M7 share sweep: M7 and M6 as given, its share of the
/// dark current at tt_27, each row's worst-corner margin, and the least
/// relative loss of dark bandwidth without M7.
#[derive(Clone, Debug)]
pub struct SharePoint {
    pub m7: Option<Device>,
    pub m7_flavour: Flavour,
    pub m6: Device,
    pub share: f64,
    pub margins: Vec<(&'static str, String, f64, f64)>,
    /// Least dark bandwidth without M7 over the corners, in Hz.
    pub bandwidth_no_m7: Option<f64>,
    pub bandwidth_loss: f64,
}

/// Candidates of the sweep: M7 from none to the strongest that the supply
/// current allows, in both flavours, each with one to eight units of the
/// bias mirror as M6.
pub fn share_candidates(base: &ColumnSizing) -> Vec<ColumnSizing> {
    let unit = |l: f64| Some(Device { fingers: 1, finger_um: 1.0, l });
    let m7s = [
        (Flavour::LowVt, None),
        (Flavour::Regular, unit(8.0)),
        (Flavour::Regular, unit(4.0)),
        (Flavour::Regular, unit(2.0)),
        (Flavour::LowVt, unit(6.0)),
        (Flavour::LowVt, unit(4.0)),
        (Flavour::LowVt, unit(2.0)),
    ];
    let mut candidates = Vec::new();
    for (m7_flavour, m7) in m7s {
        for units in 1..=8 {
            candidates.push(ColumnSizing {
                m7,
                m7_flavour,
                m6: Device { fingers: units * base.reference.fingers, ..base.reference },
                ..base.clone()
            });
        }
    }
    candidates
}

/// Margin that the share's choice keeps on each row's predicted worst
/// corner, as a fraction of the limit: the largest error of the
/// predictions against the schematic-level deck (7 % on the noise, 3 % on
/// the bandwidth and the gain) plus the shift expected from extraction (the
/// column's wiring on the bandwidth, the FD's wiring on the conversion gain
/// and the swing). The supply current carries its three-sigma mismatch in
/// the figure already. The nonlinearity is printed and not held: the
/// photodiode's transfer lag keeps it above its limit at every share.
pub const SHARE_MARGINS: [(&str, f64); 5] = [
    ("integrated_noise", 0.10),
    ("bandwidth", 0.10),
    ("conversion_gain", 0.10),
    ("output_swing", 0.10),
    ("supply_current", 0.05),
];

/// Whether a share point holds every row of SHARE_MARGINS with its margin.
pub fn share_holds(point: &SharePoint) -> bool {
    SHARE_MARGINS.iter().all(|(row, needed)| {
        point.margins.iter().any(|(name, _, _, margin)| name == row && *margin >= *needed)
    })
}

/// The point of the sweep that the rule picks: the largest share of M7
/// that holds SHARE_MARGINS. A point with a NaN or infinite share or
/// margin is refused, because it would otherwise be passed over or, as a
/// NaN share, taken as the largest.
pub fn share_choice(points: &[SharePoint]) -> Result<Option<&SharePoint>, Error> {
    for point in points {
        finite("share of M7", "tt_27", point.share)?;
        for (row, corner, figure, margin) in &point.margins {
            finite(row, corner, *figure)?;
            finite(&format!("{row} margin"), corner, *margin)?;
        }
    }
    Ok(points.iter().filter(|p| share_holds(p)).max_by(|a, b| a.share.total_cmp(&b.share)))
}

pub fn share_point(folder: &Path, sizing: &ColumnSizing) -> Result<SharePoint, Error> {
    share_point_of(&predict_all(folder, sizing)?, sizing)
}

/// The share point of predictions at every corner, each already refused
/// where it holds a NaN or infinite figure.
fn share_point_of(all: &BTreeMap<String, Prediction>, sizing: &ColumnSizing) -> Result<SharePoint, Error> {
    let tt = all.get("tt_27").ok_or_else(|| Error::Kit("predictions hold no tt_27 for the share of M7".to_string()))?;
    let m7 = tt.dark.m7.map_or(0.0, |b| b.id);
    let share = finite("share of M7", "tt_27", m7 / (m7 + tt.dark.m6.id))?;
    let mut bandwidth_loss = f64::INFINITY;
    for (corner, p) in all {
        if let Some(b) = p.bandwidth_no_m7 {
            bandwidth_loss = bandwidth_loss.min(finite("bandwidth loss without M7", corner, 1.0 - b / p.dark_ss.bandwidth)?);
        }
    }
    let bandwidth_no_m7 = all.values().filter_map(|p| p.bandwidth_no_m7).reduce(f64::min);
    Ok(SharePoint {
        m7: sizing.m7,
        m7_flavour: sizing.m7_flavour,
        m6: sizing.m6,
        share,
        margins: row_margins(all)?,
        bandwidth_no_m7,
        bandwidth_loss,
    })
}

/// The sizing in a few lines.
pub fn summary_text(s: &ColumnSizing) -> String {
    let d = |name: &str, flavour: &str, d: Device| format!("{name:<4} {flavour:<14} {} x {} um / {} um\n", d.fingers, d.finger_um, d.l);
    let mut text = String::from("column sizing (src/sizing.rs, chosen)\n");
    text += &d("SF", sizing_model_name(s.sf_flavour), s.sf);
    text += &d("RS", "nfet_01v8_lvt", s.rs);
    text += &d("TX", "nfet_01v8", s.tx);
    text += &d("RST", "nfet_03v3_nvt", s.rst);
    text += &d("M6", "nfet_01v8", s.m6);
    text += &d("REF", "nfet_01v8", s.reference);
    match s.m7 {
        Some(m7) => text += &d("M7", sizing_model_name(s.m7_flavour), m7),
        None => text += "M7   none\n",
    }
    text += &format!(
        "IBIAS {:.2} uA, VRST {} V, VTXH {} V, CFD added {:.2} fF, CS {:.2} pF, reset {:.0} ns",
        s.ibias * 1e6, s.vrst, s.vtxh, s.cfd_add * 1e15, s.cs * 1e12, s.t_reset * 1e9
    );
    text
}

/// The share sweep as a table: M7, M6's units, M7's share of the dark
/// current at tt_27, each row's worst-corner figure (the supply current
/// with its three-sigma mismatch), the least dark bandwidth without M7 and
/// the least loss of it, and the point that share_choice picks.
pub fn sweep_text(folder: &Path, base: &ColumnSizing) -> Result<String, Error> {
    let mut text = format!("{:<14} {:>4} {:>6}", "m7", "m6", "share");
    for (row, _, _) in ROWS {
        text += &format!(" {:>9}", &row[..row.len().min(9)]);
    }
    text += &format!(" {:>9} {:>8}  holds\n", "bw_noM7", "bw_loss");
    let mut points = Vec::new();
    let mut unpredicted = 0;
    for candidate in share_candidates(base) {
        let m7 = m7_label(&candidate);
        let units = candidate.m6.fingers / base.reference.fingers;
        // a candidate outside the tables is listed, a NaN figure stops the sweep
        let all = match unchecked_predictions(folder, &candidate) {
            Ok(all) => all,
            Err(err) => {
                unpredicted += 1;
                text += &format!("{m7:<14} {units:>4} no prediction: {err}\n");
                continue;
            }
        };
        for p in all.values() {
            refuse_non_finite(p)?;
        }
        let point = share_point_of(&all, &candidate)?;

        text += &format!("{m7:<14} {units:>4} {:>6.2}", point.share);
        for (_, _, figure, _) in &point.margins {
            text += &format!(" {figure:>9.2}");
        }
        let no_m7 = point.bandwidth_no_m7.map_or("-".to_string(), |b| format!("{:.2}", b / 1e6));
        let loss = if point.bandwidth_loss.is_finite() { format!("{:.1}", point.bandwidth_loss * 100.0) } else { "-".to_string() };
        text += &format!(" {no_m7:>9} {loss:>8}  {}\n", if share_holds(&point) { "yes" } else { "no" });
        points.push(point);
    }
    text += &format!("{} points predicted, {unpredicted} outside the tables\n", points.len());
    match share_choice(&points)? {
        Some(point) => {
            let sizing = ColumnSizing { m7: point.m7, m7_flavour: point.m7_flavour, m6: point.m6, ..base.clone() };
            text += &format!(
                "largest share holding every row's margin: m7 {} with {} units of M6, share {:.2}\n",
                m7_label(&sizing),
                point.m6.fingers / base.reference.fingers,
                point.share
            );
        }
        None => text += "no share holds every row's margin\n",
    }
    Ok(text)
}

/// M7 as its flavour and size, or none.
pub fn m7_label(sizing: &ColumnSizing) -> String {
    let flavour = match sizing.m7_flavour {
        Flavour::LowVt => "lvt",
        _ => "reg",
    };
    sizing.m7.map_or("none".to_string(), |d| format!("{flavour} {}x{}/{}", d.fingers, d.finger_um, d.l))
}

fn sizing_model_name(flavour: Flavour) -> &'static str {
    crate::gmid::flavour_name(flavour)
}
