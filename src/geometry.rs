// ----------------------------------------------------------------------------
// geometry.rs : grid lengths and rectangles
// ----------------------------------------------------------------------------

use std::fmt;

use crate::Error;

/// Manufacturing grid of the kit, in nanometres.
pub const GRID: i64 = 5;

/// A length in integer nanometres.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Nm(pub i64);

impl Nm {
    /// A length that must lie on the manufacturing grid.
    pub fn on_grid(value: i64, what: &str) -> Result<Nm, Error> {
        if value.rem_euclid(GRID) != 0 {
            return Err(Error::OffGrid {
                parameter: what.to_string(),
                value,
            });
        }
        Ok(Nm(value))
    }

    /// A length on the grid that lies from `minimum` to `maximum`, both
    /// inclusive, for the device or cell named by `what`.
    pub fn sized(value: i64, parameter: &str, minimum: i64, maximum: i64, what: &str) -> Result<Nm, Error> {
        let length = Nm::on_grid(value, parameter)?;
        if value < minimum {
            return Err(Error::BelowMinimum {
                parameter: parameter.to_string(),
                value,
                minimum,
                what: what.to_string(),
            });
        }
        if value > maximum {
            return Err(Error::AboveMaximum {
                parameter: parameter.to_string(),
                value,
                maximum,
                what: what.to_string(),
            });
        }
        Ok(length)
    }

    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }

    pub fn um_text(self) -> String {
        um_text(self.0.into())
    }
}

/// Micrometres as SPICE and LEF write them, without trailing zeros. It takes
/// i128 so that a product of sizes, such as a total width, cannot overflow.
pub fn um_text(nm: i128) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let magnitude = nm.unsigned_abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        return format!("{sign}{whole}");
    }
    let digits = format!("{fraction:03}");
    format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
}

impl fmt::Display for Nm {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} nm", self.0)
    }
}

/// Round down to the grid.
pub fn floor_grid(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

// ----------------------------------------------------------------------------
// Rectangles
// ----------------------------------------------------------------------------

/// An axis-aligned rectangle in nanometres, lower left to upper right.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn bloat(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn center(&self) -> (i64, i64) {
        (floor_grid((self.x0 + self.x1) / 2), floor_grid((self.y0 + self.y1) / 2))
    }

    pub fn contains(&self, x: i64, y: i64) -> bool {
        x >= self.x0 && x <= self.x1 && y >= self.y0 && y <= self.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v.rem_euclid(GRID) == 0)
    }
}

/// Offsets of `count` cuts of size `cut` and spacing `space` centred in a
/// span of `length`, rounded down to the grid; at least one cut.
pub fn cut_row(length: i64, cut: i64, space: i64, margin: i64) -> Vec<i64> {
    let usable = length - 2 * margin;
    let count = ((usable + space) / (cut + space)).max(1);
    let span = count * cut + (count - 1) * space;
    let start = floor_grid((length - span) / 2);
    (0..count).map(|i| start + i * (cut + space)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_and_text() {
        assert!(Nm::on_grid(415, "w").is_ok());
        assert!(Nm::on_grid(417, "w").is_err());
        assert_eq!(Nm(500).um_text(), "0.5");
        assert_eq!(Nm(2000).um_text(), "2");
        assert_eq!(Nm(1415).um_text(), "1.415");
        assert_eq!(Nm(-60).um_text(), "-0.06");
        assert_eq!(Nm(i64::MIN).um_text(), "-9223372036854775.808");
        assert_eq!(um_text(i64::MAX as i128 * 64), "590295810358705651.648");
    }

    #[test]
    fn cut_rows_fit() {
        assert_eq!(cut_row(290, 170, 170, 60), vec![60]);
        let cuts = cut_row(1000, 170, 170, 60);
        assert_eq!(cuts, vec![75, 415, 755]);
        assert_eq!(cut_row(1020, 170, 170, 60).len(), 3);
        assert_eq!(cut_row(1310, 170, 170, 60).len(), 4);
        assert_eq!(cut_row(1305, 170, 170, 60).len(), 3);
    }
}
