// ----------------------------------------------------------------------------
// photodiode.rs : n+/p-well photodiode in its own p-tap ring
// ----------------------------------------------------------------------------

use super::ring::{draw_ring, MIN_RING_WIDTH};
use super::Primitive;
use crate::circuit::{Circuit, Device, Diode, Element};
use crate::geometry::{cut_row, Nm, Rect};
use crate::kit::Layer;
use crate::layout::Layout;
use crate::rules::*;
use crate::Error;

pub const MODEL: &str = "sky130_fd_pr__diode_pw2nd_05v5";

/// Smallest and largest side of the n+ diffusion.
pub const MIN_SIDE: i64 = 1_000;
pub const MAX_SIDE: i64 = 100_000;

/// An n+ diffusion of `width` x `height` in the p-well, contacted along its
/// lower edge (K), inside a p-tap ring that is the anode (A).
#[derive(Clone, Debug, PartialEq)]
pub struct Photodiode {
    width: Nm,
    height: Nm,
}

impl Photodiode {
    pub fn new(width: i64, height: i64) -> Result<Photodiode, Error> {
        let width = Nm::on_grid(width, "width")?;
        let height = Nm::on_grid(height, "height")?;
        for (name, value) in [("width", width), ("height", height)] {
            if value.0 < MIN_SIDE {
                return Err(Error::BelowMinimum {
                    parameter: name.to_string(),
                    value: value.0,
                    minimum: MIN_SIDE,
                    what: MODEL.to_string(),
                });
            }
            if value.0 > MAX_SIDE {
                return Err(Error::AboveMaximum {
                    parameter: name.to_string(),
                    value: value.0,
                    maximum: MAX_SIDE,
                    what: MODEL.to_string(),
                });
            }
        }
        Ok(Photodiode { width, height })
    }
}

impl Primitive for Photodiode {
    fn cell_name(&self) -> String {
        format!("photodiode_w{}_h{}", self.width.0, self.height.0)
    }

    fn kind(&self) -> &'static str {
        "photodiode"
    }

    fn description(&self) -> String {
        format!(
            "{MODEL}, n+ diffusion of {} x {} um",
            self.width.um_text(),
            self.height.um_text()
        )
    }

    fn circuit(&self) -> Circuit {
        let (w, h) = (self.width.um(), self.height.um());
        let mut circuit = Circuit::new(self.cell_name(), &["K", "A"]);
        circuit.devices.push(Device {
            name: "D0".to_string(),
            element: Element::Diode(Diode {
                model: MODEL,
                area: w * h,
                perimeter: 2.0 * (w + h),
            }),
            nets: vec!["A".to_string(), "K".to_string()],
        });
        circuit
    }

    fn layout(&self) -> Layout {
        let mut device = Layout::new(self.cell_name());
        let diff = Rect::new(0, 0, self.width.0, self.height.0);
        device.draw_net(Layer::Diff, diff, "K");
        device.draw(Layer::Nsdm, diff.bloat(IMPLANT_ENCLOSURE));
        device.draw(Layer::Diode, diff);

        // cathode contacts in one row along the lower edge
        let cuts = cut_row(self.width.0, LICON, LICON_SPACE, LICON_DIFF_END);
        let y = LICON_DIFF_END;
        for &x in &cuts {
            device.draw(Layer::Licon, Rect::new(x, y, x + LICON, y + LICON));
        }
        let li = Rect::new(cuts[0] - LI_END, y, cuts[cuts.len() - 1] + LICON + LI_END, y + LICON);
        device.draw_net(Layer::Li, li, "K");
        let mcons = cut_row(li.width(), MCON, MCON_SPACE, 0);
        for &x in &mcons {
            let x = li.x0 + x;
            device.draw(Layer::Mcon, Rect::new(x, y, x + MCON, y + MCON));
        }
        let pad = Rect::new(
            li.x0 + mcons[0] - MET1_END,
            y - MET1_SIDE,
            li.x0 + mcons[mcons.len() - 1] + MCON + MET1_END,
            y + MCON + MET1_SIDE,
        );
        device.draw_net(Layer::Met1, pad, "K");
        device.port(Layer::Met1, pad, "K");

        let outline = device.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
        let inner = outline.bloat(RING_CLEARANCE);
        let shift = MIN_RING_WIDTH + IMPLANT_ENCLOSURE;
        let (dx, dy) = (shift - inner.x0, shift - inner.y0);
        let mut layout = Layout::new(self.cell_name());
        layout.merge(&device, dx, dy);
        draw_ring(&mut layout, inner.shift(dx, dy), MIN_RING_WIDTH, "A");
        layout
    }
}
