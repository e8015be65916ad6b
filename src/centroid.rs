// ----------------------------------------------------------------------------
// centroid.rs : common-centroid check of matched devices
// ----------------------------------------------------------------------------

use crate::circuit::Circuit;
use crate::geometry::GRID;
use crate::Error;

/// Largest offset between two devices' centroids, in either axis.
pub const TOLERANCE: f64 = GRID as f64;

/// Centroid of one matched device's fingers, in nm.
#[derive(Clone, Debug, PartialEq)]
pub struct Centroid {
    pub device: String,
    pub fingers: usize,
    pub x: f64,
    pub y: f64,
}

/// The centroids and the worst offset between any two of them.
#[derive(Clone, Debug, PartialEq)]
pub struct Verdict {
    pub cell: String,
    pub centroids: Vec<Centroid>,
    pub worst: Offset,
}

/// Offset of `second`'s centroid from `first`'s along one axis.
#[derive(Clone, Debug, PartialEq)]
pub struct Offset {
    pub first: String,
    pub second: String,
    pub axis: char,
    pub nm: f64,
}

impl Verdict {
    pub fn passed(&self) -> bool {
        self.worst.nm.abs() <= TOLERANCE
    }
}

/// Centroids of every device that has sites, in the order of their first
/// site. Every such device must be a transistor of the circuit with one
/// site for each finger, and there must be at least two of them.
pub fn centroids(circuit: &Circuit) -> Result<Vec<Centroid>, Error> {
    let garbled = |why: String| Error::Pattern(format!("{}: {why}", circuit.name));
    let mut centroids: Vec<Centroid> = Vec::new();
    for site in &circuit.sites {
        if !site.x.is_finite() || !site.y.is_finite() {
            return Err(garbled(format!("site of {} at ({}, {}) is not a number", site.device, site.x, site.y)));
        }
        match centroids.iter_mut().find(|c| c.device == site.device) {
            Some(centroid) => {
                centroid.fingers += 1;
                centroid.x += site.x;
                centroid.y += site.y;
            }
            None => centroids.push(Centroid {
                device: site.device.clone(),
                fingers: 1,
                x: site.x,
                y: site.y,
            }),
        }
    }
    if centroids.len() < 2 {
        return Err(garbled(format!(
            "{} matched devices have sites, and a centroid check needs two or more",
            centroids.len()
        )));
    }

    for centroid in &mut centroids {
        let Some((_, mos)) = circuit.mos().find(|(d, _)| d.name == centroid.device) else {
            return Err(garbled(format!("site names {}, which is not a device of the cell", centroid.device)));
        };
        if mos.fingers as usize != centroid.fingers {
            return Err(garbled(format!(
                "{} has {} fingers and {} sites",
                centroid.device, mos.fingers, centroid.fingers
            )));
        }
        centroid.x /= centroid.fingers as f64;
        centroid.y /= centroid.fingers as f64;
    }
    Ok(centroids)
}

/// The worst offset over every pair of matched devices and both axes; the
/// first pair found keeps a tie.
pub fn check(circuit: &Circuit) -> Result<Verdict, Error> {
    let centroids = centroids(circuit)?;
    let mut worst: Option<Offset> = None;
    for (index, first) in centroids.iter().enumerate() {
        for second in &centroids[index + 1..] {
            for (axis, nm) in [('x', second.x - first.x), ('y', second.y - first.y)] {
                if worst.as_ref().is_none_or(|w| nm.abs() > w.nm.abs()) {
                    worst = Some(Offset {
                        first: first.device.clone(),
                        second: second.device.clone(),
                        axis,
                        nm,
                    });
                }
            }
        }
    }
    Ok(Verdict {
        cell: circuit.name.clone(),
        worst: worst.expect("two or more centroids give one pair"),
        centroids,
    })
}
