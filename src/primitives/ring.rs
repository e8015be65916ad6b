// ----------------------------------------------------------------------------
// ring.rs : p-tap guard ring
// ----------------------------------------------------------------------------

use super::Primitive;
use crate::circuit::Circuit;
use crate::geometry::{cut_row, floor_grid, Nm, Rect};
use crate::kit::Layer;
use crate::layout::Layout;
use crate::rules::*;
use crate::Error;

/// Narrowest ring: one row of tap contacts with their diffusion overlap.
pub const MIN_RING_WIDTH: i64 = LICON + 2 * LICON_DIFF_END;

/// Smallest opening: the implant's hole must keep its own spacing.
pub const MIN_INNER: i64 = IMPLANT_WIDTH + 2 * IMPLANT_ENCLOSURE;

/// Largest opening and widest ring. They keep the cell about 0.2 mm on a
/// side, far inside GDS's 32-bit coordinates, with some 16 500 contacts.
pub const MAX_INNER: i64 = 200_000;
pub const MAX_RING_WIDTH: i64 = 2_000;

/// A closed p-tap ring around an inner rectangle, port B.
#[derive(Clone, Debug, PartialEq)]
pub struct GuardRing {
    inner_width: Nm,
    inner_height: Nm,
    ring_width: Nm,
}

impl GuardRing {
    pub fn new(inner_width: i64, inner_height: i64, ring_width: i64) -> Result<GuardRing, Error> {
        let what = "the p-tap guard ring";
        let inner_width = Nm::sized(inner_width, "inner width", MIN_INNER, MAX_INNER, what)?;
        let inner_height = Nm::sized(inner_height, "inner height", MIN_INNER, MAX_INNER, what)?;
        let ring_width = Nm::sized(ring_width, "ring width", MIN_RING_WIDTH, MAX_RING_WIDTH, what)?;
        Ok(GuardRing {
            inner_width,
            inner_height,
            ring_width,
        })
    }

    /// Offset of the inner rectangle from the cell's lower-left corner.
    pub fn margin(&self) -> i64 {
        self.ring_width.0 + IMPLANT_ENCLOSURE
    }
}

impl Primitive for GuardRing {
    fn cell_name(&self) -> String {
        format!(
            "ptap_ring_w{}_h{}_r{}",
            self.inner_width.0, self.inner_height.0, self.ring_width.0
        )
    }

    fn kind(&self) -> &'static str {
        "p-tap guard ring"
    }

    fn description(&self) -> String {
        format!(
            "tap ring {} um wide, opening {} x {} um",
            self.ring_width.um_text(),
            self.inner_width.um_text(),
            self.inner_height.um_text()
        )
    }

    fn circuit(&self) -> Circuit {
        Circuit::new(self.cell_name(), &["B"])
    }

    fn layout(&self) -> Layout {
        let mut layout = Layout::new(self.cell_name());
        let margin = self.margin();
        let inner = Rect::new(
            margin,
            margin,
            margin + self.inner_width.0,
            margin + self.inner_height.0,
        );
        draw_ring(&mut layout, inner, self.ring_width.0, "B");
        layout
    }
}

/// A device moved into a ring of the narrowest width that lies the ring
/// clearance outside its outline, with the cell's corner at the origin; the
/// ring carries `net`. The ring's opening is returned with the cell.
pub(crate) fn enclose(device: &Layout, net: &str) -> (Layout, Rect) {
    let outline = device.bbox().unwrap_or(Rect::new(0, 0, 0, 0));
    let inner = outline.bloat(RING_CLEARANCE);
    let shift = MIN_RING_WIDTH + IMPLANT_ENCLOSURE;
    let (dx, dy) = (shift - inner.x0, shift - inner.y0);
    let mut layout = Layout::new(device.name.clone());
    layout.merge(device, dx, dy);
    let inner = inner.shift(dx, dy);
    draw_ring(&mut layout, inner, MIN_RING_WIDTH, net);
    (layout, inner)
}

/// Draw a contacted p-tap ring whose tap starts at the edge of `inner`, and
/// label it on metal 1 at the middle of its lower side.
pub(crate) fn draw_ring(layout: &mut Layout, inner: Rect, ring_width: i64, net: &str) {
    let outer = inner.bloat(ring_width);
    for side in band(outer, 0, ring_width) {
        layout.draw_net(Layer::Tap, side, net);
    }
    for side in band(outer.bloat(IMPLANT_ENCLOSURE), 0, ring_width + 2 * IMPLANT_ENCLOSURE) {
        layout.draw(Layer::Psdm, side);
    }

    // straps over the contact rows
    let rows = cut_row(ring_width, LICON, LICON_SPACE, LICON_DIFF_END);
    let first = rows[0];
    let last = rows[rows.len() - 1] + LICON;
    for side in band(outer, first, last) {
        layout.draw_net(Layer::Li, side, net);
    }
    let metal = band(outer, first - MET1_SIDE, last + MET1_SIDE);
    for side in metal {
        layout.draw_net(Layer::Met1, side, net);
    }

    // tap contacts, clear of the corners
    let end = LICON_TAP_END.max(first + LI_END);
    for &row in &rows {
        for x in cuts(outer.width() - 2 * end, LICON, LICON_SPACE) {
            let x = outer.x0 + end + x;
            layout.draw(Layer::Licon, Rect::new(x, outer.y0 + row, x + LICON, outer.y0 + row + LICON));
            layout.draw(Layer::Licon, Rect::new(x, outer.y1 - row - LICON, x + LICON, outer.y1 - row));
        }
        let clear = last + LICON_SPACE;
        for y in cuts(outer.height() - 2 * clear, LICON, LICON_SPACE) {
            let y = outer.y0 + clear + y;
            layout.draw(Layer::Licon, Rect::new(outer.x0 + row, y, outer.x0 + row + LICON, y + LICON));
            layout.draw(Layer::Licon, Rect::new(outer.x1 - row - LICON, y, outer.x1 - row, y + LICON));
        }
    }

    // metal 1 contacts down the middle of the strap
    let offset = floor_grid(first + (last - first - MCON) / 2);
    let end = first + LI_END;
    for x in cuts(outer.width() - 2 * end, MCON, MCON_SPACE) {
        let x = outer.x0 + end + x;
        layout.draw(Layer::Mcon, Rect::new(x, outer.y0 + offset, x + MCON, outer.y0 + offset + MCON));
        layout.draw(Layer::Mcon, Rect::new(x, outer.y1 - offset - MCON, x + MCON, outer.y1 - offset));
    }
    let clear = offset + MCON + MCON_SPACE;
    for y in cuts(outer.height() - 2 * clear, MCON, MCON_SPACE) {
        let y = outer.y0 + clear + y;
        layout.draw(Layer::Mcon, Rect::new(outer.x0 + offset, y, outer.x0 + offset + MCON, y + MCON));
        layout.draw(Layer::Mcon, Rect::new(outer.x1 - offset - MCON, y, outer.x1 - offset, y + MCON));
    }

    let bottom = metal[0];
    layout.port(Layer::Met1, Rect::new(inner.x0, bottom.y0, inner.x1, bottom.y1), net);
}

/// The four sides of a band lying from `from` to `to` inside `outer`.
fn band(outer: Rect, from: i64, to: i64) -> [Rect; 4] {
    let lo = outer.bloat(-from);
    [
        Rect::new(lo.x0, lo.y0, lo.x1, outer.y0 + to),
        Rect::new(lo.x0, outer.y1 - to, lo.x1, lo.y1),
        Rect::new(lo.x0, lo.y0, outer.x0 + to, lo.y1),
        Rect::new(outer.x1 - to, lo.y0, lo.x1, lo.y1),
    ]
}

/// Cuts centred in a span, none where the span is too short for one.
fn cuts(span: i64, cut: i64, space: i64) -> Vec<i64> {
    if span < cut {
        Vec::new()
    } else {
        cut_row(span, cut, space, 0)
    }
}
