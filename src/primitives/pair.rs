// ----------------------------------------------------------------------------
// pair.rs : matched pair with a common source and dummies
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

/// Ports in order: the two drains, the two gates, the common source, body.
pub const PAIR_PORTS: [&str; 6] = ["D1", "D2", "G1", "G2", "S", "B"];

/// Placement of the two devices' units along the row.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Pattern {
    /// Blocks of A B B A.
    Abba,
    /// A B A B ... over the left half, mirrored on the right.
    Interdigitated,
}

impl Pattern {
    pub const ALL: [Pattern; 2] = [Pattern::Abba, Pattern::Interdigitated];

    pub fn key(self) -> &'static str {
        match self {
            Pattern::Abba => "abba",
            Pattern::Interdigitated => "inter",
        }
    }

    pub fn from_key(key: &str) -> Option<Pattern> {
        Pattern::ALL.into_iter().find(|p| p.key() == key)
    }

    /// Member of each unit from the left, for `units` units per device;
    /// `units` is even.
    pub fn units(self, units: usize) -> Vec<usize> {
        let half: Vec<usize> = match self {
            Pattern::Abba => (0..units / 2).flat_map(|b| if b % 2 == 0 { [0, 1] } else { [1, 0] }).collect(),
            Pattern::Interdigitated => (0..units).map(|u| u % 2).collect(),
        };
        half.iter().chain(half.iter().rev()).copied().collect()
    }
}

/// Two devices of the same size whose units are placed in a common-centroid
/// pattern, sharing one source, with a dummy finger at each end.
#[derive(Clone, Debug, PartialEq)]
pub struct MatchedPair {
    flavour: Flavour,
    finger_width: Nm,
    length: Nm,
    fingers: u32,
    pattern: Pattern,
}

/// Most fingers of each device of a pair.
pub const MAX_PAIR_FINGERS: u32 = MAX_UNITS as u32;

/// Refusal of a count of fingers per device, also for one that does not
/// fit a u32.
pub(crate) fn fingers_error(fingers: i64, pattern: Pattern) -> Error {
    Error::Pattern(format!(
        "a matched pair takes 4 to {MAX_PAIR_FINGERS} fingers per device in steps of 4, not {fingers}: \
         each unit is two fingers and the {} pattern needs an even count of units",
        pattern.key()
    ))
}

impl MatchedPair {
    /// `fingers` is each device's count. Units are two fingers and each
    /// pattern needs an even count of units, so it is a multiple of 4.
    pub fn new(
        kit: &Kit,
        flavour: Flavour,
        finger_width: i64,
        length: i64,
        fingers: u32,
        pattern: Pattern,
    ) -> Result<MatchedPair, Error> {
        let (finger_width, length) = finger_size(kit, flavour, finger_width, length)?;
        if fingers == 0 || fingers % 4 != 0 || fingers > MAX_PAIR_FINGERS {
            return Err(fingers_error(fingers.into(), pattern));
        }
        Ok(MatchedPair {
            flavour,
            finger_width,
            length,
            fingers,
            pattern,
        })
    }

    fn row(&self) -> Row {
        let member = |name: &str, drain: &str, gate: &str| Member {
            name: name.to_string(),
            drain: drain.to_string(),
            gate: gate.to_string(),
        };
        Row {
            flavour: self.flavour,
            finger_width: self.finger_width,
            length: self.length,
            members: vec![member("MA", "D1", "G1"), member("MB", "D2", "G2")],
            units: self.pattern.units(self.fingers as usize / 2),
            source: "S".to_string(),
            body: "B".to_string(),
        }
    }
}

impl Primitive for MatchedPair {
    fn cell_name(&self) -> String {
        format!(
            "{}_pair_{}_w{}_l{}_nf{}",
            self.flavour.prefix(),
            self.pattern.key(),
            self.finger_width.0,
            self.length.0,
            self.fingers
        )
    }

    fn kind(&self) -> &'static str {
        "matched pair"
    }

    fn description(&self) -> String {
        format!(
            "two {}, {} fingers each of {} x {} um, {} pattern, common source",
            self.flavour.model(),
            self.fingers,
            self.finger_width.um_text(),
            self.length.um_text(),
            self.pattern.key()
        )
    }

    fn circuit(&self) -> Circuit {
        self.row().circuit(self.cell_name(), &PAIR_PORTS)
    }

    fn layout(&self) -> Layout {
        let ports: Vec<String> = PAIR_PORTS.iter().map(|p| p.to_string()).collect();
        self.row().layout(self.cell_name(), &ports)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn patterns_are_mirrored() {
        assert_eq!(Pattern::Abba.units(2), vec![0, 1, 1, 0]);
        assert_eq!(Pattern::Abba.units(4), vec![0, 1, 1, 0, 0, 1, 1, 0]);
        assert_eq!(Pattern::Interdigitated.units(4), vec![0, 1, 0, 1, 1, 0, 1, 0]);
        assert_eq!(Pattern::Interdigitated.units(2), Pattern::Abba.units(2));
    }
}
