// ----------------------------------------------------------------------------
// mirror.rs : 1:N current mirror in a common-centroid row
// ----------------------------------------------------------------------------

use super::finger::finger_size;
use super::row::{Member, Row, MAX_UNITS};
use super::Primitive;
use crate::circuit::Circuit;
use crate::geometry::Nm;
use crate::kit::Kit;
use crate::layout::Layout;
use crate::models::Flavour;
use crate::Error;

/// Largest ratio of one output and most outputs of one mirror.
pub const MAX_RATIO: u32 = 16;
pub const MAX_OUTPUTS: usize = 4;

/// A diode-connected input and outputs of 1:N each, all of one size, whose
/// units are placed as a palindrome, so that every device's centroid is the
/// row's centre, with a dummy finger at each end.
#[derive(Clone, Debug, PartialEq)]
pub struct Mirror {
    flavour: Flavour,
    finger_width: Nm,
    length: Nm,
    ratios: Vec<u32>,
}

/// Refusal of an output's ratio, also for one that does not fit a u32.
pub(crate) fn ratio_error(ratio: i64) -> Error {
    Error::Pattern(format!("a mirror's ratio is 1 to {MAX_RATIO}, not {ratio}"))
}

impl Mirror {
    pub fn new(kit: &Kit, flavour: Flavour, finger_width: i64, length: i64, ratios: &[u32]) -> Result<Mirror, Error> {
        let (finger_width, length) = finger_size(kit, flavour, finger_width, length)?;
        if ratios.is_empty() || ratios.len() > MAX_OUTPUTS {
            return Err(Error::Pattern(format!(
                "a mirror takes 1 to {MAX_OUTPUTS} outputs, not {}",
                ratios.len()
            )));
        }
        if let Some(&ratio) = ratios.iter().find(|&&r| r == 0 || r > MAX_RATIO) {
            return Err(ratio_error(ratio.into()));
        }
        let mirror = Mirror {
            flavour,
            finger_width,
            length,
            ratios: ratios.to_vec(),
        };
        let units = mirror.unit_counts().iter().sum::<usize>();
        if units > MAX_UNITS {
            return Err(Error::Pattern(format!(
                "a mirror of ratios {:?} needs {units} units, more than the {MAX_UNITS} of one row",
                mirror.ratios
            )));
        }
        Ok(mirror)
    }

    /// Units of the input, then of each output. The input has one unit
    /// when every ratio is even, so that only it sits alone at the centre,
    /// and two otherwise.
    fn unit_counts(&self) -> Vec<usize> {
        let k = if self.ratios.iter().all(|r| r % 2 == 0) { 1 } else { 2 };
        std::iter::once(k).chain(self.ratios.iter().map(|&r| k * r as usize)).collect()
    }

    fn row(&self) -> Row {
        let gate = "IN".to_string();
        let mut members = vec![Member {
            name: "MIN".to_string(),
            drain: "IN".to_string(),
            gate: gate.clone(),
        }];
        for output in 1..=self.ratios.len() {
            members.push(Member {
                name: format!("MOUT{output}"),
                drain: format!("OUT{output}"),
                gate: gate.clone(),
            });
        }
        Row {
            flavour: self.flavour,
            finger_width: self.finger_width,
            length: self.length,
            members,
            units: palindrome(&self.unit_counts()),
            source: "S".to_string(),
            body: "B".to_string(),
        }
    }

    fn ports(&self) -> Vec<String> {
        let outputs = (1..=self.ratios.len()).map(|o| format!("OUT{o}"));
        std::iter::once("IN".to_string())
            .chain(outputs)
            .chain(["S", "B"].map(String::from))
            .collect()
    }
}

/// Units placed as a palindrome: half of each count spread over the left
/// half by weighted round robin, the one odd count's last unit at the
/// centre, and the left half mirrored on the right.
pub(super) fn palindrome(counts: &[usize]) -> Vec<usize> {
    let halves: Vec<usize> = counts.iter().map(|c| c / 2).collect();
    let total: usize = halves.iter().sum();
    let mut placed = vec![0usize; counts.len()];
    let mut left = Vec::with_capacity(total);
    for slot in 1..=total {
        // the member furthest behind its share of the slots so far
        let behind = |m: usize| halves[m] as f64 * slot as f64 / total as f64 - placed[m] as f64;
        let next = (0..counts.len())
            .filter(|&m| placed[m] < halves[m])
            .fold(None, |best: Option<usize>, m| match best {
                Some(b) if behind(b) >= behind(m) => Some(b),
                _ => Some(m),
            });
        if let Some(m) = next {
            placed[m] += 1;
            left.push(m);
        }
    }
    let centre = (0..counts.len()).filter(|&m| counts[m] % 2 == 1);
    left.iter().copied().chain(centre).chain(left.iter().rev().copied()).collect()
}

impl Primitive for Mirror {
    fn cell_name(&self) -> String {
        let ratios: Vec<String> = self.ratios.iter().map(|r| r.to_string()).collect();
        format!(
            "{}_mirror_w{}_l{}_r1x{}",
            self.flavour.prefix(),
            self.finger_width.0,
            self.length.0,
            ratios.join("x")
        )
    }

    fn kind(&self) -> &'static str {
        "current mirror"
    }

    fn description(&self) -> String {
        let ratios: Vec<String> = self.ratios.iter().map(|r| r.to_string()).collect();
        format!(
            "{} mirror 1:{}, units of two {} x {} um fingers",
            self.flavour.model(),
            ratios.join(":"),
            self.finger_width.um_text(),
            self.length.um_text()
        )
    }

    fn circuit(&self) -> Circuit {
        let ports = self.ports();
        let ports: Vec<&str> = ports.iter().map(String::as_str).collect();
        self.row().circuit(self.cell_name(), &ports)
    }

    fn layout(&self) -> Layout {
        self.row().layout(self.cell_name(), &self.ports())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn palindromes_hold_every_count() {
        assert_eq!(palindrome(&[1, 2]), vec![1, 0, 1]);
        assert_eq!(palindrome(&[1, 4]), vec![1, 1, 0, 1, 1]);
        assert_eq!(palindrome(&[2, 2]), vec![0, 1, 1, 0]);
        let row = palindrome(&[1, 2, 4]);
        assert_eq!(row.len(), 7);
        assert_eq!(row.iter().filter(|&&m| m == 2).count(), 4);
        assert_eq!(row[3], 0);
        assert!(row.iter().eq(row.iter().rev()));
    }
}
