// ----------------------------------------------------------------------------
// resistor.rs : res_high_po segments in series, in a p-tap ring
// ----------------------------------------------------------------------------

use super::ring::enclose;
use super::Primitive;
use crate::circuit::{Circuit, Device, Element, Resistor};
use crate::geometry::{cut_row, floor_grid, Nm, Rect, GRID};
use crate::kit::Layer;
use crate::layout::Layout;
use crate::rules::*;
use crate::Error;

/// Shortest and longest body of one segment, and most segments in series.
/// Magic reads the body less the slot's side at each end as the resistor,
/// and holds that to the width rule of 0.35 um (P+ poly.1a).
pub const MIN_LENGTH: i64 = RES_BODY_MIN + 2 * RES_SLOT_SIDE;
pub const MAX_LENGTH: i64 = 100_000;
pub const MAX_SEGMENTS: u32 = 32;

/// Gap between the poly of neighbouring segments.
pub const SEGMENT_GAP: i64 = 500;

/// The fixed-width bins of sky130_fd_pr__res_high_po that are drawn.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum ResistorBin {
    W035,
    W069,
    W141,
}

impl ResistorBin {
    pub const ALL: [ResistorBin; 3] = [ResistorBin::W035, ResistorBin::W069, ResistorBin::W141];

    /// Width of the poly body in nm.
    pub fn width(self) -> i64 {
        match self {
            ResistorBin::W035 => 350,
            ResistorBin::W069 => 690,
            ResistorBin::W141 => 1410,
        }
    }

    pub fn model(self) -> &'static str {
        match self {
            ResistorBin::W035 => "sky130_fd_pr__res_high_po_0p35",
            ResistorBin::W069 => "sky130_fd_pr__res_high_po_0p69",
            ResistorBin::W141 => "sky130_fd_pr__res_high_po_1p41",
        }
    }

    pub fn from_width(width: i64) -> Option<ResistorBin> {
        ResistorBin::ALL.into_iter().find(|bin| bin.width() == width)
    }
}

/// `segments` res_high_po bodies of one bin and length side by side, joined
/// in series on metal 1 at alternate ends, between ports P and N, in their
/// own p-tap ring (B).
#[derive(Clone, Debug, PartialEq)]
pub struct PolyResistor {
    bin: ResistorBin,
    length: Nm,
    segments: u32,
}

/// Refusal of a count of segments, also for one that does not fit a u32.
pub(crate) fn segments_error(segments: i64) -> Error {
    Error::Pattern(format!(
        "segments of {segments} is outside 1 to {MAX_SEGMENTS} for the resistor"
    ))
}

impl PolyResistor {
    pub fn new(width: i64, length: i64, segments: u32) -> Result<PolyResistor, Error> {
        let width = Nm::on_grid(width, "width")?;
        let bin = ResistorBin::from_width(width.0).ok_or_else(|| {
            let widths: Vec<String> = ResistorBin::ALL.iter().map(|b| b.width().to_string()).collect();
            Error::Pattern(format!(
                "width of {} nm is not a bin of sky130_fd_pr__res_high_po, which are {} nm",
                width.0,
                widths.join(", ")
            ))
        })?;
        let length = Nm::sized(length, "length", MIN_LENGTH, MAX_LENGTH, bin.model())?;
        if segments == 0 || segments > MAX_SEGMENTS {
            return Err(segments_error(segments.into()));
        }
        Ok(PolyResistor { bin, length, segments })
    }

    pub fn bin(&self) -> ResistorBin {
        self.bin
    }

    /// Net between segments `i - 1` and `i`; P before the first, N after the last.
    fn net(&self, i: u32) -> String {
        match i {
            0 => "P".to_string(),
            i if i == self.segments => "N".to_string(),
            i => format!("n{i}"),
        }
    }
}

impl Primitive for PolyResistor {
    fn cell_name(&self) -> String {
        format!("res_hpo_w{}_l{}_s{}", self.bin.width(), self.length.0, self.segments)
    }

    fn kind(&self) -> &'static str {
        "resistor"
    }

    fn description(&self) -> String {
        format!(
            "{}, {} segments of {} x {} um in series",
            self.bin.model(),
            self.segments,
            Nm(self.bin.width()).um_text(),
            self.length.um_text()
        )
    }

    fn circuit(&self) -> Circuit {
        let mut circuit = Circuit::new(self.cell_name(), &["P", "N", "B"]);
        for i in 0..self.segments {
            circuit.devices.push(Device {
                name: format!("R{i}"),
                element: Element::Resistor(Resistor {
                    model: self.bin.model(),
                    length: self.length,
                }),
                nets: vec![self.net(i), self.net(i + 1), "B".to_string()],
            });
        }
        circuit
    }

    fn layout(&self) -> Layout {
        let mut device = Layout::new(self.cell_name());
        let w = self.bin.width();
        let l = self.length.0;
        let pitch = w + SEGMENT_GAP;
        let height = l + 2 * RES_HEAD;

        // pads[i] = (bottom, top) metal-1 pad of segment i; even segments
        // run upwards from net i, odd ones downwards
        let mut pads = Vec::new();
        for i in 0..self.segments {
            let x = i64::from(i) * pitch;
            let poly = Rect::new(x, 0, x + w, height);
            device.draw(Layer::Poly, poly);
            device.draw(Layer::PolyRes, Rect::new(x, RES_HEAD, x + w, RES_HEAD + l));
            let (low, high) = if i % 2 == 0 { (i, i + 1) } else { (i + 1, i) };
            let bottom = draw_head(&mut device, x, w, 0, &self.net(low));
            let top = draw_head(&mut device, x, w, height - RES_HEAD - RES_SLOT_SIDE, &self.net(high));
            pads.push((bottom, top));
        }

        // series joins at alternate ends: top after even segments
        for i in 0..self.segments as usize - 1 {
            let (a, b) = if i % 2 == 0 { (pads[i].1, pads[i + 1].1) } else { (pads[i].0, pads[i + 1].0) };
            device.draw_net(Layer::Met1, a.union(&b), &self.net(i as u32 + 1));
        }
        let first = pads[0].0;
        let last_segment = &pads[self.segments as usize - 1];
        let last = if self.segments % 2 == 0 { last_segment.0 } else { last_segment.1 };
        device.port(Layer::Met1, first, "P");
        device.port(Layer::Met1, last, "N");

        // implant and markers over every segment, rpm at least its width
        let span = Rect::new(0, 0, i64::from(self.segments) * pitch - SEGMENT_GAP, height);
        device.draw(Layer::Npc, span.bloat(RES_NPC_ENCLOSURE));
        device.draw(Layer::Rpm, at_least(span.bloat(RPM_ENCLOSURE), RPM_WIDTH));

        let (mut layout, inner) = enclose(&device, "B");
        layout.draw(Layer::Psdm, inner);
        layout
    }
}

/// One contact head whose li1 starts at `y`: slot contacts, li1 over the
/// head, metal-1 contacts and their pad, which is returned.
fn draw_head(layout: &mut Layout, x: i64, w: i64, y: i64, net: &str) -> Rect {
    let length = RES_SLOT_LENGTH + 2 * RES_SLOT_SIDE;
    for slot in cut_row(w, RES_SLOT_WIDTH, RES_SLOT_SPACE, RES_SLOT_SIDE) {
        let x = x + slot;
        layout.draw(
            Layer::Licon,
            Rect::new(x, y + RES_SLOT_SIDE, x + RES_SLOT_WIDTH, y + RES_SLOT_SIDE + RES_SLOT_LENGTH),
        );
    }
    layout.draw_net(Layer::Li, Rect::new(x, y, x + w, y + length), net);

    let columns = cut_row(w, MCON, MCON_SPACE, (w - MCON).min(2 * MET1_SIDE) / 2);
    let rows = cut_row(length, MCON, MCON_SPACE, MET1_END);
    for &row in &rows {
        for &column in &columns {
            let (cx, cy) = (x + column, y + row);
            layout.draw(Layer::Mcon, Rect::new(cx, cy, cx + MCON, cy + MCON));
        }
    }
    let pad = Rect::new(
        x + columns[0] - MET1_SIDE,
        y + rows[0] - MET1_END,
        x + columns[columns.len() - 1] + MCON + MET1_SIDE,
        y + rows[rows.len() - 1] + MCON + MET1_END,
    );
    layout.draw_net(Layer::Met1, pad, net);
    pad
}

/// A rectangle grown about its centre, on the grid, to at least `minimum`
/// in both directions.
fn at_least(rect: Rect, minimum: i64) -> Rect {
    let grow = |size: i64| floor_grid((minimum - size).max(0) / 2 + GRID - 1);
    let (gx, gy) = (grow(rect.width()), grow(rect.height()));
    Rect::new(rect.x0 - gx, rect.y0 - gy, rect.x1 + gx, rect.y1 + gy)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rpm_grows_to_its_width() {
        let rect = at_least(Rect::new(0, 0, 750, 5000), RPM_WIDTH);
        assert!(rect.width() >= RPM_WIDTH && rect.on_grid(), "{rect:?}");
        assert_eq!(rect.height(), 5000);
        assert_eq!(at_least(Rect::new(0, 0, 2000, 2000), RPM_WIDTH), Rect::new(0, 0, 2000, 2000));
    }

    #[test]
    fn gap_holds_the_rules() {
        assert!(SEGMENT_GAP >= RES_SPACE);
        assert!(SEGMENT_GAP >= LI_SPACE);
        assert!(SEGMENT_GAP >= MET1_SPACE);
    }
}
