// ----------------------------------------------------------------------------
// mim.rs : unit-cap array of cap_mim_m3_1
// ----------------------------------------------------------------------------

use super::Primitive;
use crate::circuit::{Circuit, Device, Element, Mim};
use crate::geometry::{floor_grid, Nm, Rect};
use crate::kit::Layer;
use crate::layout::Layout;
use crate::rules::*;
use crate::Error;

/// Smallest and largest unit side. The kit's smallest MIM is 2 x 2 um; the
/// largest keeps a 16 x 16 array with its dummies under 0.6 mm on a side.
pub const MIN_UNIT: i64 = 2_000;
pub const MAX_UNIT: i64 = 30_000;

/// Most rows or columns of active units.
pub const MAX_UNITS_SIDE: u32 = 16;

/// Metal 3 around the outermost plates: room for the dummies' ties to the
/// bottom plate and for the BOT pin, clear of every plate.
pub const MET3_MARGIN: i64 = 500;

/// Contacts on each side of a top plate's block.
pub const TOP_CONTACTS: i64 = 2;

/// Width of the metal-4 straps between neighbouring active units.
pub const MET4_STRAP: i64 = 400;

/// Units of one square size in rows and columns, their top plates joined by
/// metal-4 straps (TOP) over one metal-3 bottom plate (BOT). An optional ring of
/// dummy units has each top plate tied to BOT, so every active unit sees the
/// same neighbours.
#[derive(Clone, Debug, PartialEq)]
pub struct MimArray {
    unit: Nm,
    rows: u32,
    columns: u32,
    dummies: bool,
}

/// Refusal of a count of rows or columns, also for one that does not fit a u32.
pub(crate) fn count_error(parameter: &str, count: i64) -> Error {
    Error::Pattern(format!(
        "{parameter} of {count} is outside 1 to {MAX_UNITS_SIDE} for the unit-cap array"
    ))
}

impl MimArray {
    pub fn new(unit: i64, rows: u32, columns: u32, dummies: bool) -> Result<MimArray, Error> {
        let unit = Nm::sized(unit, "unit side", MIN_UNIT, MAX_UNIT, "sky130_fd_pr__cap_mim_m3_1")?;
        for (name, count) in [("rows", rows), ("columns", columns)] {
            if count == 0 || count > MAX_UNITS_SIDE {
                return Err(count_error(name, count.into()));
            }
        }
        Ok(MimArray {
            unit,
            rows,
            columns,
            dummies,
        })
    }

    /// Side of one unit in um.
    pub fn unit_um(&self) -> f64 {
        self.unit.um()
    }

    /// Rings of dummy units, 0 or 1.
    fn ring(&self) -> u32 {
        u32::from(self.dummies)
    }

    /// Rows and columns of the drawn grid, dummies included.
    fn grid(&self) -> (u32, u32) {
        (self.rows + 2 * self.ring(), self.columns + 2 * self.ring())
    }

    fn is_dummy(&self, row: u32, column: u32) -> bool {
        let (rows, columns) = self.grid();
        self.dummies && (row == 0 || column == 0 || row == rows - 1 || column == columns - 1)
    }

    /// Offsets of the top-plate contacts in both axes: a block of
    /// TOP_CONTACTS x TOP_CONTACTS at the plate's centre.
    fn cuts(&self) -> Vec<i64> {
        let span = TOP_CONTACTS * VIA3 + (TOP_CONTACTS - 1) * VIA3_SPACE;
        let start = floor_grid((self.unit.0 - span) / 2);
        (0..TOP_CONTACTS).map(|i| start + i * (VIA3 + VIA3_SPACE)).collect()
    }

    /// Metal 4 over a unit's contacts only, so that little of it lies over
    /// the bottom plate.
    fn pad(&self, row: u32, column: u32) -> Rect {
        let plate = self.plate(row, column);
        let cuts = self.cuts();
        let (first, last) = (cuts[0], cuts[cuts.len() - 1] + VIA3);
        Rect::new(plate.x0 + first, plate.y0 + first, plate.x0 + last, plate.y0 + last).bloat(MET4_VIA3_SIDE)
    }

    /// The top plate of the unit in `row` and `column` of the drawn grid.
    fn plate(&self, row: u32, column: u32) -> Rect {
        let pitch = self.unit.0 + CAPM_SPACE;
        let x = MET3_MARGIN + i64::from(column) * pitch;
        let y = MET3_MARGIN + i64::from(row) * pitch;
        Rect::new(x, y, x + self.unit.0, y + self.unit.0)
    }
}

impl Primitive for MimArray {
    fn cell_name(&self) -> String {
        format!(
            "mim_u{}_r{}_c{}_d{}",
            self.unit.0,
            self.rows,
            self.columns,
            self.ring()
        )
    }

    fn kind(&self) -> &'static str {
        "unit-cap array"
    }

    fn description(&self) -> String {
        let dummies = if self.dummies { "with a ring of dummy units" } else { "without dummies" };
        format!(
            "sky130_fd_pr__cap_mim_m3_1, {} x {} units of {} x {} um, {dummies}",
            self.rows,
            self.columns,
            self.unit.um_text(),
            self.unit.um_text()
        )
    }

    fn circuit(&self) -> Circuit {
        let mut circuit = Circuit::new(self.cell_name(), &["TOP", "BOT"]);
        let (rows, columns) = self.grid();
        let mut active = 0;
        let mut dummies = 0;
        for row in 0..rows {
            for column in 0..columns {
                let (name, top) = if self.is_dummy(row, column) {
                    dummies += 1;
                    (format!("CD{}", dummies - 1), "BOT")
                } else {
                    active += 1;
                    (format!("C{}", active - 1), "TOP")
                };
                circuit.devices.push(Device {
                    name,
                    element: Element::Mim(Mim {
                        width: self.unit,
                        length: self.unit,
                    }),
                    nets: vec![top.to_string(), "BOT".to_string()],
                });
            }
        }
        circuit
    }

    fn layout(&self) -> Layout {
        let mut layout = Layout::new(self.cell_name());
        let (rows, columns) = self.grid();
        let first = self.plate(0, 0);
        let last = self.plate(rows - 1, columns - 1);
        let sheet = first.union(&last).bloat(MET3_MARGIN);
        layout.draw_net(Layer::Met3, sheet, "BOT");

        let cuts = self.cuts();
        let ring = self.ring();
        for row in 0..rows {
            for column in 0..columns {
                let plate = self.plate(row, column);
                layout.draw(Layer::Capm, plate);
                if self.is_dummy(row, column) {
                    draw_dummy_tie(&mut layout, plate, self.tie_side(row, column));
                    continue;
                }
                for &y in &cuts {
                    for &x in &cuts {
                        let (x, y) = (plate.x0 + x, plate.y0 + y);
                        layout.draw(Layer::Via3, Rect::new(x, y, x + VIA3, y + VIA3));
                    }
                }
                let pad = self.pad(row, column);
                layout.draw_net(Layer::Met4, pad, "TOP");
                if column + 1 < columns && !self.is_dummy(row, column + 1) {
                    let next = self.pad(row, column + 1);
                    let (_, cy) = pad.center();
                    let strap = Rect::new(pad.x1, cy - MET4_STRAP / 2, next.x0, cy + MET4_STRAP / 2);
                    layout.draw_net(Layer::Met4, strap, "TOP");
                }
                if row + 1 < rows && !self.is_dummy(row + 1, column) {
                    let next = self.pad(row + 1, column);
                    let (cx, _) = pad.center();
                    let strap = Rect::new(cx - MET4_STRAP / 2, pad.y1, cx + MET4_STRAP / 2, next.y0);
                    layout.draw_net(Layer::Met4, strap, "TOP");
                }
            }
        }

        layout.port(Layer::Met4, self.pad(ring, ring), "TOP");
        let pin = Rect::new(sheet.x0, sheet.y0, sheet.x1, sheet.y0 + MET3_MARGIN);
        layout.port(Layer::Met3, pin, "BOT");
        layout
    }
}

/// Side of a dummy plate that faces away from the array.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Side {
    Bottom,
    Top,
    Left,
    Right,
}

impl MimArray {
    fn tie_side(&self, row: u32, column: u32) -> Side {
        let (rows, _) = self.grid();
        if row == 0 {
            Side::Bottom
        } else if row == rows - 1 {
            Side::Top
        } else if column == 0 {
            Side::Left
        } else {
            Side::Right
        }
    }
}

/// A dummy's tie to the bottom plate: one via on its plate and one on the
/// bottom plate, each at the via spacing from the plate's outer side, joined
/// by a metal-4 tab, so the dummy carries no metal 4 near the active units.
fn draw_dummy_tie(layout: &mut Layout, plate: Rect, side: Side) {
    let (cx, cy) = plate.center();
    let (x0, y0) = (cx - VIA3 / 2, cy - VIA3 / 2);
    let near = CAPM_VIA3_SIDE + VIA3;
    let far = CAPM_VIA3_SPACE;
    let (inner, outer) = match side {
        Side::Bottom => (
            Rect::new(x0, plate.y0 + near - VIA3, x0 + VIA3, plate.y0 + near),
            Rect::new(x0, plate.y0 - far - VIA3, x0 + VIA3, plate.y0 - far),
        ),
        Side::Top => (
            Rect::new(x0, plate.y1 - near, x0 + VIA3, plate.y1 - near + VIA3),
            Rect::new(x0, plate.y1 + far, x0 + VIA3, plate.y1 + far + VIA3),
        ),
        Side::Left => (
            Rect::new(plate.x0 + near - VIA3, y0, plate.x0 + near, y0 + VIA3),
            Rect::new(plate.x0 - far - VIA3, y0, plate.x0 - far, y0 + VIA3),
        ),
        Side::Right => (
            Rect::new(plate.x1 - near, y0, plate.x1 - near + VIA3, y0 + VIA3),
            Rect::new(plate.x1 + far, y0, plate.x1 + far + VIA3, y0 + VIA3),
        ),
    };
    layout.draw(Layer::Via3, inner);
    layout.draw(Layer::Via3, outer);
    layout.draw_net(Layer::Met4, inner.union(&outer).bloat(MET4_VIA3_SIDE), "BOT");
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn margin_holds_the_ties() {
        let reach = CAPM_VIA3_SPACE + VIA3 + MET4_VIA3_SIDE;
        assert!(CAPM_VIA3_SPACE + VIA3 + MET3_VIA3_END <= MET3_MARGIN);
        assert!(reach <= MET3_MARGIN);
        assert!(MET3_MARGIN >= CAPM_MET3_SIDE);
        assert!(MIN_UNIT >= CAPM_WIDTH);
        assert!(CAPM_SPACE >= MET4_WIDE_SPACE.max(MET4_SPACE));
        assert!(MET4_STRAP >= MET4_WIDTH);
    }
}
