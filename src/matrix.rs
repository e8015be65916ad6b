// ----------------------------------------------------------------------------
// matrix.rs : the signed-off size matrix and cell names
// ----------------------------------------------------------------------------

use crate::kit::Kit;
use crate::models::Flavour;
use crate::primitives::finger::FingerDevice;
use crate::primitives::ring::GuardRing;
use crate::primitives::Primitive;
use crate::Error;

/// Finger devices of the matrix: finger width, length, fingers.
const FINGER_SIZES: [(i64, i64, u32); 3] = [
    (420,  150, 1),
    (1000, 500, 2),
    (2000, 500, 8),
];

/// Guard rings of the matrix: inner width, inner height, ring width.
const RING_SIZES: [(i64, i64, i64); 2] = [
    (1000,  1000, 290),
    (10000, 4000, 410),
];

/// Every cell of the matrix, in the order signoff/readout.toml lists them.
pub fn cells(kit: &Kit) -> Result<Vec<Box<dyn Primitive>>, Error> {
    let mut cells: Vec<Box<dyn Primitive>> = Vec::new();
    for flavour in [Flavour::Regular, Flavour::LowVt] {
        for (width, length, fingers) in FINGER_SIZES {
            cells.push(Box::new(FingerDevice::new(kit, flavour, width, length, fingers)?));
        }
    }
    for (width, height, ring) in RING_SIZES {
        cells.push(Box::new(GuardRing::new(width, height, ring)?));
    }
    Ok(cells)
}

/// A cell from its name, such as nfet_lvt_w1000_l500_nf2 or
/// ptap_ring_w1000_h1000_r290; its sizes need not be in the matrix.
pub fn by_name(kit: &Kit, name: &str) -> Result<Box<dyn Primitive>, Error> {
    let unknown = || Error::UnknownCell(name.to_string());
    let number = |text: &str, key: &str| -> Result<i64, Error> {
        text.strip_prefix(key)
            .and_then(|v| v.parse::<i64>().ok())
            .ok_or_else(unknown)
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

    let parts: Vec<&str> = name.rsplitn(4, '_').collect();
    if parts.len() != 4 {
        return Err(unknown());
    }
    let flavour = Flavour::from_prefix(parts[3]).ok_or_else(unknown)?;
    let fingers = u32::try_from(number(parts[0], "nf")?).map_err(|_| unknown())?;
    Ok(Box::new(FingerDevice::new(
        kit,
        flavour,
        number(parts[2], "w")?,
        number(parts[1], "l")?,
        fingers,
    )?))
}
