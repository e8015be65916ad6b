// ----------------------------------------------------------------------------
// photodiode.rs : n+/p-well photodiode in its own p-tap ring
// ----------------------------------------------------------------------------

use super::ring::enclose;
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
        let width = Nm::sized(width, "width", MIN_SIDE, MAX_SIDE, MODEL)?;
        let height = Nm::sized(height, "height", MIN_SIDE, MAX_SIDE, MODEL)?;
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

        enclose(&device, "A").0
    }
}
