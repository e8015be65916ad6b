// ----------------------------------------------------------------------------
// matrix.rs : the signed-off size matrix and cell names
// ----------------------------------------------------------------------------

use std::num::IntErrorKind;

use crate::kit::{Bin, Kit};
use crate::models::Flavour;
use crate::primitives::finger::{FingerDevice, MAX_FINGERS};
use crate::primitives::mim::{self, MimArray, MAX_UNITS_SIDE};
use crate::primitives::mirror::{self, Mirror, MAX_OUTPUTS, MAX_RATIO};
use crate::primitives::pair::{self, MatchedPair, Pattern, MAX_PAIR_FINGERS};
use crate::primitives::photodiode::{self, Photodiode};
use crate::primitives::resistor::{self, PolyResistor, ResistorBin, MAX_SEGMENTS};
use crate::primitives::ring::{GuardRing, MAX_INNER, MAX_RING_WIDTH, MIN_INNER, MIN_RING_WIDTH};
use crate::primitives::Primitive;
use crate::Error;

/// Finger devices of the matrix: finger width, length, fingers.
const FINGER_SIZES: [(i64, i64, u32); 3] = [
    (420,  150, 1),
    (1000, 500, 2),
    (2000, 500, 8),
];

/// Native devices of the matrix: the smallest and the longest length.
const NATIVE_SIZES: [(i64, i64, u32); 2] = [
    (420,  500, 1),
    (1000, 900, 2),
];

/// Matched pairs of the matrix: finger width, length, fingers per device.
const PAIR_SIZES: [(i64, i64, u32, Pattern); 2] = [
    (1000, 500, 4, Pattern::Abba),
    (1000, 500, 8, Pattern::Interdigitated),
];

/// Mirrors of the matrix: finger width, length and the ratio of each output.
const MIRROR_SIZES: [(i64, i64, u32); 3] = [
    (1000, 1000, 1),
    (1000, 1000, 2),
    (1000, 1000, 4),
];

/// Guard rings of the matrix: inner width, inner height, ring width.
const RING_SIZES: [(i64, i64, i64); 2] = [
    (1000,  1000, 290),
    (10000, 4000, 410),
];

/// Unit-cap arrays of the matrix: unit side, rows, columns, dummy ring.
const MIM_SIZES: [(i64, u32, u32, bool); 3] = [
    (2000, 1, 1, false),
    (2000, 2, 2, true),
    (2000, 4, 4, false),
];

/// Resistors of the matrix: bin width, length of a segment, segments.
const RESISTOR_SIZES: [(i64, i64, u32); 3] = [
    (690,  2000,  1),
    (1410, 5000,  1),
    (350,  10000, 4),
];

/// Photodiodes of the matrix: width and height of the n+ diffusion.
const PHOTODIODE_SIZES: [(i64, i64); 3] = [
    (1000, 1000),
    (2000, 2000),
    (3000, 3000),
];

/// Every cell of the matrix, in the order signoff/readout.toml lists them.
pub fn cells(kit: &Kit) -> Result<Vec<Box<dyn Primitive>>, Error> {
    let mut cells: Vec<Box<dyn Primitive>> = Vec::new();
    for flavour in [Flavour::Regular, Flavour::LowVt] {
        for (width, length, fingers) in FINGER_SIZES {
            cells.push(Box::new(FingerDevice::new(kit, flavour, width, length, fingers)?));
        }
    }
    for (width, length, fingers) in NATIVE_SIZES {
        cells.push(Box::new(FingerDevice::new(kit, Flavour::Native, width, length, fingers)?));
    }
    for (width, length, fingers, pattern) in PAIR_SIZES {
        cells.push(Box::new(MatchedPair::new(kit, Flavour::Regular, width, length, fingers, pattern)?));
    }
    for (width, length, ratio) in MIRROR_SIZES {
        cells.push(Box::new(Mirror::new(kit, Flavour::Regular, width, length, &[ratio])?));
    }
    for (width, height, ring) in RING_SIZES {
        cells.push(Box::new(GuardRing::new(width, height, ring)?));
    }
    for (unit, rows, columns, dummies) in MIM_SIZES {
        cells.push(Box::new(MimArray::new(unit, rows, columns, dummies)?));
    }
    for (width, length, segments) in RESISTOR_SIZES {
        cells.push(Box::new(PolyResistor::new(width, length, segments)?));
    }
    for (width, height) in PHOTODIODE_SIZES {
        cells.push(Box::new(Photodiode::new(width, height)?));
    }
    Ok(cells)
}

// ----------------------------------------------------------------------------
// Kinds of cell
// ----------------------------------------------------------------------------

/// A kind of cell: the pattern of its names and the range of each size.
#[derive(Clone, Debug, PartialEq)]
pub struct Kind {
    pub pattern: String,
    pub description: String,
    pub ranges: Vec<Range>,
}

/// Inclusive range of one parameter, the letter standing for it in the pattern.
#[derive(Clone, Debug, PartialEq)]
pub struct Range {
    pub letter: char,
    pub parameter: &'static str,
    pub minimum: i64,
    pub maximum: i64,
    pub unit: &'static str,
}

/// Every kind of cell that can be built, with the ranges its constructor
/// takes; the finger device's come from the kit's bins.
pub fn kinds(kit: &Kit) -> Result<Vec<Kind>, Error> {
    let mut kinds = Vec::new();
    for flavour in Flavour::ALL {
        let span = Bin::span(flavour.bins(kit)?)
            .ok_or_else(|| Error::Kit(format!("kit {}: no bins for {}", kit.name, flavour.model())))?;
        let longest = flavour.max_length().map_or(span.lmax, |maximum| maximum.min(span.lmax));
        let width = range('W', "finger width", span.wmin.max(flavour.min_width()), span.wmax, "nm");
        let length = range('L', "length", span.lmin.max(flavour.min_length()), longest, "nm");
        kinds.push(Kind {
            pattern: format!("{}_w<W>_l<L>_nf<F>", flavour.prefix()),
            description: format!("finger device of {}", flavour.model()),
            ranges: vec![
                width.clone(),
                length.clone(),
                range('F', "fingers", 1, MAX_FINGERS.into(), ""),
            ],
        });
        kinds.push(Kind {
            pattern: format!("{}_pair_<P>_w<W>_l<L>_nf<F>", flavour.prefix()),
            description: format!("matched pair of {}, P abba or inter, F per device in steps of 4", flavour.model()),
            ranges: vec![
                width.clone(),
                length.clone(),
                range('F', "fingers", 4, MAX_PAIR_FINGERS.into(), ""),
            ],
        });
        kinds.push(Kind {
            pattern: format!("{}_mirror_w<W>_l<L>_r1x<N>[x<N>...]", flavour.prefix()),
            description: format!("mirror of {}, 1 to {MAX_OUTPUTS} outputs", flavour.model()),
            ranges: vec![
                width.clone(),
                length.clone(),
                range('N', "ratio", 1, MAX_RATIO.into(), ""),
            ],
        });
    }
    kinds.push(Kind {
        pattern: "ptap_ring_w<W>_h<H>_r<R>".to_string(),
        description: "p-tap guard ring".to_string(),
        ranges: vec![
            range('W', "inner width", MIN_INNER, MAX_INNER, "nm"),
            range('H', "inner height", MIN_INNER, MAX_INNER, "nm"),
            range('R', "ring width", MIN_RING_WIDTH, MAX_RING_WIDTH, "nm"),
        ],
    });
    kinds.push(Kind {
        pattern: "mim_u<U>_r<R>_c<C>_d<D>".to_string(),
        description: "unit-cap array of sky130_fd_pr__cap_mim_m3_1, D dummy rings".to_string(),
        ranges: vec![
            range('U', "unit side", mim::MIN_UNIT, mim::MAX_UNIT, "nm"),
            range('R', "rows", 1, MAX_UNITS_SIDE.into(), ""),
            range('C', "columns", 1, MAX_UNITS_SIDE.into(), ""),
            range('D', "dummy rings", 0, 1, ""),
        ],
    });
    let widths: Vec<String> = ResistorBin::ALL.iter().map(|bin| bin.width().to_string()).collect();
    kinds.push(Kind {
        pattern: "res_hpo_w<W>_l<L>_s<S>".to_string(),
        description: format!("resistor of sky130_fd_pr__res_high_po, W one of {} nm", widths.join(", ")),
        ranges: vec![
            range('L', "segment length", resistor::MIN_LENGTH, resistor::MAX_LENGTH, "nm"),
            range('S', "segments", 1, MAX_SEGMENTS.into(), ""),
        ],
    });
    kinds.push(Kind {
        pattern: "photodiode_w<W>_h<H>".to_string(),
        description: format!("photodiode of {}", photodiode::MODEL),
        ranges: vec![
            range('W', "width", photodiode::MIN_SIDE, photodiode::MAX_SIDE, "nm"),
            range('H', "height", photodiode::MIN_SIDE, photodiode::MAX_SIDE, "nm"),
        ],
    });
    Ok(kinds)
}

fn range(letter: char, parameter: &'static str, minimum: i64, maximum: i64, unit: &'static str) -> Range {
    Range {
        letter,
        parameter,
        minimum,
        maximum,
        unit,
    }
}

// ----------------------------------------------------------------------------
// Names
// ----------------------------------------------------------------------------

/// A cell from its name, such as nfet_lvt_w1000_l500_nf2 or
/// ptap_ring_w1000_h1000_r290; its sizes need not be in the matrix, but the
/// name must be the one the cell gives itself.
pub fn by_name(kit: &Kit, name: &str) -> Result<Box<dyn Primitive>, Error> {
    let cell = parse_name(kit, name)?;
    if cell.cell_name() != name {
        return Err(Error::NotCanonical {
            given: name.to_string(),
            canonical: cell.cell_name(),
        });
    }
    Ok(cell)
}

fn parse_name(kit: &Kit, name: &str) -> Result<Box<dyn Primitive>, Error> {
    let unknown = || Error::UnknownCell(name.to_string());
    let number = |text: &str, key: &str| -> Result<i64, Error> {
        let digits = text.strip_prefix(key).ok_or_else(unknown)?;
        digits.parse::<i64>().map_err(|err| match err.kind() {
            IntErrorKind::PosOverflow | IntErrorKind::NegOverflow => Error::NumberTooLarge {
                cell: name.to_string(),
                number: digits.to_string(),
            },
            _ => unknown(),
        })
    };

    if let Some(rest) = name.strip_prefix("ptap_ring_") {
        let parts: Vec<&str> = rest.split('_').collect();
        if parts.len() != 3 {
            return Err(unknown());
        }
        return Ok(Box::new(GuardRing::new(
            number(parts[0], "w")?,
            number(parts[1], "h")?,
            number(parts[2], "r")?,
        )?));
    }

    if let Some(rest) = name.strip_prefix("mim_") {
        let parts: Vec<&str> = rest.split('_').collect();
        if parts.len() != 4 {
            return Err(unknown());
        }
        let count = |text: &str, key: &str, what: &str| -> Result<u32, Error> {
            let value = number(text, key)?;
            u32::try_from(value).map_err(|_| mim::count_error(what, value))
        };
        let dummies = match number(parts[3], "d")? {
            0 => false,
            1 => true,
            rings => {
                return Err(Error::Pattern(format!(
                    "dummy rings of {rings} is outside 0 to 1 for the unit-cap array"
                )))
            }
        };
        return Ok(Box::new(MimArray::new(
            number(parts[0], "u")?,
            count(parts[1], "r", "rows")?,
            count(parts[2], "c", "columns")?,
            dummies,
        )?));
    }

    if let Some(rest) = name.strip_prefix("res_hpo_") {
        let parts: Vec<&str> = rest.split('_').collect();
        if parts.len() != 3 {
            return Err(unknown());
        }
        let segments = number(parts[2], "s")?;
        let segments = u32::try_from(segments).map_err(|_| resistor::segments_error(segments))?;
        return Ok(Box::new(PolyResistor::new(number(parts[0], "w")?, number(parts[1], "l")?, segments)?));
    }

    if let Some(rest) = name.strip_prefix("photodiode_") {
        let parts: Vec<&str> = rest.split('_').collect();
        if parts.len() != 2 {
            return Err(unknown());
        }
        return Ok(Box::new(Photodiode::new(number(parts[0], "w")?, number(parts[1], "h")?)?));
    }

    if let Some((prefix, rest)) = name.split_once("_pair_") {
        let flavour = Flavour::from_prefix(prefix).ok_or_else(unknown)?;
        let parts: Vec<&str> = rest.split('_').collect();
        if parts.len() != 4 {
            return Err(unknown());
        }
        let pattern = Pattern::from_key(parts[0]).ok_or_else(unknown)?;
        let fingers = number(parts[3], "nf")?;
        let fingers = u32::try_from(fingers).map_err(|_| pair::fingers_error(fingers, pattern))?;
        return Ok(Box::new(MatchedPair::new(
            kit,
            flavour,
            number(parts[1], "w")?,
            number(parts[2], "l")?,
            fingers,
            pattern,
        )?));
    }

    if let Some((prefix, rest)) = name.split_once("_mirror_") {
        let flavour = Flavour::from_prefix(prefix).ok_or_else(unknown)?;
        let parts: Vec<&str> = rest.split('_').collect();
        if parts.len() != 3 {
            return Err(unknown());
        }
        let ratios = parts[2].strip_prefix("r1x").ok_or_else(unknown)?;
        let ratios = ratios
            .split('x')
            .map(|r| {
                let ratio = number(r, "")?;
                u32::try_from(ratio).map_err(|_| mirror::ratio_error(ratio))
            })
            .collect::<Result<Vec<u32>, Error>>()?;
        return Ok(Box::new(Mirror::new(
            kit,
            flavour,
            number(parts[0], "w")?,
            number(parts[1], "l")?,
            &ratios,
        )?));
    }

    let parts: Vec<&str> = name.rsplitn(4, '_').collect();
    if parts.len() != 4 {
        return Err(unknown());
    }
    let flavour = Flavour::from_prefix(parts[3]).ok_or_else(unknown)?;
    let width = number(parts[2], "w")?;
    let length = number(parts[1], "l")?;
    let fingers = number(parts[0], "nf")?;
    let fingers = u32::try_from(fingers).map_err(|_| Error::Fingers {
        value: fingers,
        maximum: MAX_FINGERS,
    })?;
    Ok(Box::new(FingerDevice::new(kit, flavour, width, length, fingers)?))
}
