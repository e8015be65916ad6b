// ----------------------------------------------------------------------------
// sizing_terms.rs : hand checks of the sizing's noise and supply terms
// ----------------------------------------------------------------------------

use std::f64::consts::PI;
use std::path::Path;

use ferry_readout::gmid::Table;
use ferry_readout::models::Flavour;
use ferry_readout::sizing::{chosen, noise_terms, predict, row_figure, ColumnSizing, Corner, Device, Prediction};

// ----------------------------------------------------------------------------
// The committed sizing as written down
// ----------------------------------------------------------------------------

/// Devices as Column sizing, section 7.4 lists them: fingers of 1 um and
/// the length in um. The hand checks take their sizes from here, not from
/// chosen(), so that a change of chosen() alone shows.
const SF: (f64, f64) = (3.0, 0.15);
const RS: (f64, f64) = (6.0, 0.15);
const M6: (f64, f64) = (6.0, 8.0);
const REFERENCE: (f64, f64) = (1.0, 8.0);
const M7: (f64, f64) = (1.0, 6.0);

const VDD: f64 = 1.8;
const IBIAS: f64 = 0.5e-6;
const CS: f64 = 0.5e-12;
const CLOAD: f64 = 4e-12;
const WIRING: f64 = 0.1e-12;

/// RS is read as a channel conductance at this drain-source voltage.
const TRIODE_VDS: f64 = 0.05;

/// Threshold mismatch of the kit, V um (sw_mm_vth0).
const MISMATCH_REGULAR: f64 = 3.356e-3;
const MISMATCH_LOW_VT: f64 = 5.456e-3;

const BOLTZMANN: f64 = 1.380_649e-23;
const KELVIN_27: f64 = 300.15;
const BAND: (f64, f64) = (1e3, 100e6);

/// Largest relative error of a term against its hand figure.
const TOLERANCE: f64 = 0.05;

fn tables() -> &'static Path {
    Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/data/gmid"))
}

// ----------------------------------------------------------------------------
// Hand calculation
// ----------------------------------------------------------------------------

/// One device read from its table and scaled to its width.
struct Read {
    id: f64,
    gm: f64,
    gds: f64,
    gmb: f64,
    cgs: f64,
    cgg: f64,
    sid_1k: f64,
    sid_1m: f64,
}

fn read(table: &Table, (fingers, l): (f64, f64), vds: f64, vsb: f64, vgs: f64) -> Read {
    let p = table.at(1.0, l, vds, vsb, vgs).unwrap();
    let id = p.id_w * fingers;
    let gm = p.gm_id * id;
    Read {
        id,
        gm,
        gds: p.gds_id * id,
        gmb: p.gmb_gm * gm,
        cgs: p.cgs_w * fingers,
        cgg: p.cgg_w * fingers,
        sid_1k: p.sid_1k_w * fingers,
        sid_1m: p.sid_1m_w * fingers,
    }
}

/// White and 1/f parts of a density known at 1 kHz and 1 MHz, the 1/f part
/// given at 1 kHz.
fn white_and_flicker(at_1k: f64, at_1m: f64) -> (f64, f64) {
    let flicker = (at_1k - at_1m) / (1.0 - 1e-3);
    (at_1m - 1e-3 * flicker, flicker)
}

/// A white current density into the column, which has the conductance g
/// and the capacitance c, integrated over the band in closed form.
fn white_at_column(density: f64, g: f64, c: f64) -> f64 {
    let angle = |f: f64| (2.0 * PI * f * c / g).atan();
    density / (2.0 * PI * c * g) * (angle(BAND.1) - angle(BAND.0))
}

/// A 1/f current density, given at 1 kHz, into the same column.
fn flicker_at_column(density_1k: f64, g: f64, c: f64) -> f64 {
    let pole = g / (2.0 * PI * c);
    let primitive = |f: f64| f.ln() - 0.5 * (1.0 + (f / pole).powi(2)).ln();
    density_1k * 1e3 / (g * g) * (primitive(BAND.1) - primitive(BAND.0))
}

/// Noise terms at the column in V^2 and the supply current in A, by hand at
/// a prediction's dark operating point.
#[derive(Debug)]
struct Hand {
    sf_thermal: f64,
    sf_flicker: f64,
    rs: f64,
    m6: f64,
    m7: f64,
    sf_current: f64,
    m6_current: f64,
    load_current: f64,
    /// Conductances at the column with the FD held.
    g_load: f64,
    g_source: f64,
    sigma: f64,
    supply: f64,
}

fn by_hand(p: &Prediction, m6_size: (f64, f64)) -> Hand {
    let low_vt = Table::open(tables(), Flavour::LowVt, "tt_27").unwrap();
    let regular = Table::open(tables(), Flavour::Regular, "tt_27").unwrap();
    let op = &p.dark;
    let (fd, source, column) = (op.fd, op.source, op.column);

    // devices at the dark level
    let sf = read(&low_vt, SF, VDD - source, source, fd - source);
    let rs = read(&low_vt, RS, TRIODE_VDS, column, VDD - column);
    let m6 = read(&regular, m6_size, column, 0.0, op.reference_vgs);
    let m7 = read(&low_vt, M7, column, 0.0, column);

    // RS in its linear region: its conductance, and its gate and body
    // transconductance scaled to its own drain-source voltage
    let grs = rs.id / TRIODE_VDS;
    let gx = (rs.gm + rs.gmb) * (source - column) / TRIODE_VDS;

    // column with the FD floating: the SF gate follows its source by
    // Cgs over the FD capacitance
    let k = sf.cgs / p.dark_ss.cfd_edge;
    let g_sf = sf.gm * (1.0 - k) + sf.gmb + sf.gds;
    let g_load = m6.gds + m7.gm + m7.gds;
    let g = g_load + g_sf * (grs + gx) / (g_sf + grs);
    let c = CLOAD + CS + WIRING + m7.cgg;

    // SF and RS currents reach the column through the RS divider
    let to_column_sf = grs / (g_sf + grs);
    let to_column_rs = g_sf / (g_sf + grs);
    let (sf_white, sf_flicker) = white_and_flicker(sf.sid_1k, sf.sid_1m);
    let channel = |d: &Read| {
        let (white, flicker) = white_and_flicker(d.sid_1k, d.sid_1m);
        white_at_column(white, g, c) + flicker_at_column(flicker, g, c)
    };

    // supply: the load's current, IBIAS and three sigma with the FD held
    let g_held = sf.gm + sf.gmb + sf.gds;
    let g_source = g_held * (grs + gx) / (g_held + grs);
    let share_load = g_load / (g_load + g_source);
    let share_source = g_source / (g_load + g_source);
    let sigma_of = |mismatch: f64, (fingers, l): (f64, f64)| mismatch / (fingers * l).sqrt();
    let sigma = [
        sf.gm * grs / (g_held + grs) * share_load * sigma_of(MISMATCH_LOW_VT, SF),
        share_source * m6.gm * sigma_of(MISMATCH_REGULAR, m6_size),
        share_source * m6.gm * sigma_of(MISMATCH_REGULAR, REFERENCE),
        share_source * m7.gm * sigma_of(MISMATCH_LOW_VT, M7),
    ]
    .iter()
    .map(|s| s * s)
    .sum::<f64>()
    .sqrt();
    let load_current = m6.id + m7.id;

    Hand {
        sf_thermal: white_at_column(sf_white * to_column_sf.powi(2), g, c),
        sf_flicker: flicker_at_column(sf_flicker * to_column_sf.powi(2), g, c),
        rs: white_at_column(4.0 * BOLTZMANN * KELVIN_27 * grs * to_column_rs.powi(2), g, c),
        m6: channel(&m6),
        m7: channel(&m7),
        sf_current: sf.id,
        m6_current: m6.id,
        load_current,
        g_load,
        g_source,
        sigma,
        supply: load_current + IBIAS + 3.0 * sigma,
    }
}

fn close(what: &str, figure: f64, hand: f64) {
    println!("{what:<12} {figure:e} against {hand:e}");
    assert!(hand > 0.0 && hand.is_finite(), "{what}: hand figure {hand}");
    assert!((figure - hand).abs() <= TOLERANCE * hand, "{what}: {figure:e} against {hand:e} by hand");
}

fn at_tt_27(sizing: &ColumnSizing) -> Prediction {
    predict(&Corner::open(tables(), "tt_27").unwrap(), sizing).unwrap()
}

// ----------------------------------------------------------------------------
// Terms at tt_27, dark level
// ----------------------------------------------------------------------------

#[test]
fn noise_terms_by_hand() {
    let corner = Corner::open(tables(), "tt_27").unwrap();
    let sizing = chosen();
    let p = predict(&corner, &sizing).unwrap();
    let terms = noise_terms(&corner, &sizing, &p.dark, &p.dark_ss).unwrap();
    let hand = by_hand(&p, M6);

    close("sf thermal", terms.sf_thermal, hand.sf_thermal);
    close("sf flicker", terms.sf_flicker, hand.sf_flicker);
    close("rs", terms.rs, hand.rs);
    close("m6", terms.m6, hand.m6);
    close("m7", terms.m7, hand.m7);

    // the terms make up the predicted noise, the mirror included
    assert!(terms.mirror > 0.0, "{}", terms.mirror);
    close("noise", p.noise, terms.total().sqrt());
    let hand_total = hand.sf_thermal + hand.sf_flicker + hand.rs + hand.m6 + hand.m7 + terms.mirror;
    close("noise", p.noise, hand_total.sqrt());
}

#[test]
fn supply_current_by_hand() {
    let p = at_tt_27(&chosen());
    let hand = by_hand(&p, M6);

    // the SF carries the load's current at the dark level
    close("sf current", hand.sf_current, hand.load_current);
    close("sf current", p.dark.sf.id, hand.load_current);
    close("sigma", p.supply_sigma, hand.sigma);
    close("supply", row_figure("supply_current", &p) * 1e-6, hand.supply);
}

/// M6 at twice its fingers adds its own current to the load. The column
/// falls until the SF carries it, which takes back the share of the load's
/// conductance, so the supply current rises by I(M6) g_source / (g_source +
/// g_load) from the committed point, and by the difference of the two hand
/// figures at the two points.
#[test]
fn doubled_m6_raises_the_supply_current_by_hand() {
    let base = chosen();
    let doubled = ColumnSizing { m6: Device { fingers: 2 * base.m6.fingers, ..base.m6 }, ..base.clone() };
    let (before, after) = (at_tt_27(&base), at_tt_27(&doubled));
    let (hand_before, hand_after) = (by_hand(&before, M6), by_hand(&after, (2.0 * M6.0, M6.1)));
    let change = (row_figure("supply_current", &after) - row_figure("supply_current", &before)) * 1e-6;

    let expected = hand_before.m6_current * hand_before.g_source / (hand_before.g_source + hand_before.g_load);
    close("change", change, expected);
    close("change", change, hand_after.supply - hand_before.supply);
    close("sf current", after.dark.sf.id, hand_after.load_current);
}
