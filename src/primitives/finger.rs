// ----------------------------------------------------------------------------
// finger.rs : multi-finger nfet in its own guard ring
// ----------------------------------------------------------------------------

use super::ring::enclose;
use super::Primitive;
use crate::circuit::{Circuit, Device, Element, Mos};
use crate::geometry::{cut_row, Nm, Rect};
use crate::kit::{Bin, Kit, Layer};
use crate::layout::Layout;
use crate::models::Flavour;
use crate::rules::*;
use crate::Error;

/// Most fingers in one device; a wider device is two cells.
pub const MAX_FINGERS: u32 = 64;

/// An nfet of `fingers` gates of one width and length, with alternating
/// source and drain strips, contacted gates and its own p-tap ring.
#[derive(Clone, Debug, PartialEq)]
pub struct FingerDevice {
    flavour: Flavour,
    finger_width: Nm,
    length: Nm,
    fingers: u32,
}

impl FingerDevice {
    pub fn new(
        kit: &Kit,
        flavour: Flavour,
        finger_width: i64,
        length: i64,
        fingers: u32,
    ) -> Result<FingerDevice, Error> {
        let (finger_width, length) = finger_size(kit, flavour, finger_width, length)?;
        if fingers == 0 || fingers > MAX_FINGERS {
            return Err(Error::Fingers {
                value: fingers.into(),
                maximum: MAX_FINGERS,
            });
        }
        Ok(FingerDevice {
            flavour,
            finger_width,
            length,
            fingers,
        })
    }

    pub fn flavour(&self) -> Flavour {
        self.flavour
    }

    /// Drain strips are the odd ones, counted from the left.
    fn strips(&self) -> (u32, u32) {
        let total = self.fingers + 1;
        let drains = total / 2;
        (drains, total - drains)
    }
}

/// A finger's width and length, on the grid, above the flavour's minimums
/// and inside one of the kit's bins.
pub(super) fn finger_size(kit: &Kit, flavour: Flavour, finger_width: i64, length: i64) -> Result<(Nm, Nm), Error> {
    let finger_width = Nm::on_grid(finger_width, "finger width")?;
    let length = Nm::on_grid(length, "length")?;
    let what = flavour.model().to_string();
    if finger_width.0 < flavour.min_width() {
        return Err(Error::BelowMinimum {
            parameter: "finger width".to_string(),
            value: finger_width.0,
            minimum: flavour.min_width(),
            what,
        });
    }
    if length.0 < flavour.min_length() {
        return Err(Error::BelowMinimum {
            parameter: "length".to_string(),
            value: length.0,
            minimum: flavour.min_length(),
            what,
        });
    }
    if let Some(maximum) = flavour.max_length() {
        if length.0 > maximum {
            return Err(Error::AboveMaximum {
                parameter: "length".to_string(),
                value: length.0,
                maximum,
                what: flavour.model().to_string(),
            });
        }
    }
    // The kit's bin edges are at most MAX_BIN_EDGE, so the drawing's
    // sums of these sizes stay far inside i64 and GDS's 32 bits.
    let bins = flavour.bins(kit)?;
    if !bins.iter().any(|b| b.holds(finger_width.0, length.0)) {
        let limits = match Bin::span(bins) {
            Some(span) => format!(
                "w {} to {} nm, l {} to {} nm",
                span.wmin, span.wmax, span.lmin, span.lmax
            ),
            None => "no bins".to_string(),
        };
        return Err(Error::OutsideBins {
            model: what,
            width: finger_width.0,
            length: length.0,
            limits,
        });
    }
    Ok((finger_width, length))
}

impl Primitive for FingerDevice {
    fn cell_name(&self) -> String {
        format!(
            "{}_w{}_l{}_nf{}",
            self.flavour.prefix(),
            self.finger_width.0,
            self.length.0,
            self.fingers
        )
    }

    fn kind(&self) -> &'static str {
        "finger device"
    }

    fn description(&self) -> String {
        format!(
            "{}, {} fingers of {} x {} um",
            self.flavour.model(),
            self.fingers,
            self.finger_width.um_text(),
            self.length.um_text()
        )
    }

    fn circuit(&self) -> Circuit {
        // Perimeters include the gate edges, as the kit's extraction writes
        // them and as the models (permod = 1) expect.
        let (drains, sources) = self.strips();
        let w = self.finger_width.um();
        let strip = SD_STRIP as f64 / 1000.0;
        let area = strip * w;
        let perimeter = 2.0 * (strip + w);

        let mut circuit = Circuit::new(self.cell_name(), &["D", "G", "S", "B"]);
        circuit.devices.push(Device {
            name: "M0".to_string(),
            element: Element::Mos(Mos {
                flavour: self.flavour,
                finger_width: self.finger_width,
                length: self.length,
                fingers: self.fingers,
                drain_area: drains as f64 * area,
                source_area: sources as f64 * area,
                drain_perimeter: drains as f64 * perimeter,
                source_perimeter: sources as f64 * perimeter,
            }),
            nets: ["D", "G", "S", "B"].map(String::from).to_vec(),
        });
        circuit
    }

    fn layout(&self) -> Layout {
        let circuit = self.circuit();
        let mut device = Layout::new(circuit.name.clone());
        for (instance, mos) in circuit.mos() {
            draw_fingers(&mut device, mos, &instance.nets);
        }

        enclose(&device, &circuit.ports[3]).0
    }
}

// ----------------------------------------------------------------------------
// Drawing
// ----------------------------------------------------------------------------

// Heights above the diffusion's top edge
const BAR_BOTTOM: i64   = 150;
const GATE_CUT: i64     = 200;
const BAR_TOP: i64      = GATE_CUT + LICON + LICON_POLY_SIDE;
const DRAIN_BUS: i64    = 560;
const BUS_HEIGHT: i64   = 290;

// Below the diffusion's bottom edge
const SOURCE_BUS: i64   = -520;

// Gate contact left of the diffusion
const GATE_PAD: i64     = -400;

/// Implant, threshold and oxide layers over a device's diffusion. The native
/// device is a thick-oxide device with the low-Vt implant and the native
/// marker, as Magic's nnfet type reads them, with the tip implant that the
/// kit's own GDS output gives it.
pub(super) fn draw_channel_layers(layout: &mut Layout, flavour: Flavour, diff: Rect) {
    layout.draw(Layer::Nsdm, diff.bloat(IMPLANT_ENCLOSURE));
    match flavour {
        Flavour::Regular => {}
        Flavour::LowVt => layout.draw(Layer::Lvtn, diff.bloat(LVTN_ENCLOSURE)),
        Flavour::Native => {
            layout.draw(Layer::Lvtn, diff.bloat(LVTN_ENCLOSURE));
            layout.draw(Layer::Hvi, diff.bloat(HVI_ENCLOSURE));
            layout.draw(Layer::Hvntm, diff.bloat(HVNTM_ENCLOSURE));
            layout.draw(Layer::LvNative, diff.bloat(NATIVE_ENCLOSURE));
        }
    }
}

/// Fingers with the diffusion's lower-left corner at the origin; `nets` are
/// drain, gate, source and body.
fn draw_fingers(layout: &mut Layout, mos: &Mos, nets: &[String]) {
    let (drain, gate, source) = (&nets[0], &nets[1], &nets[2]);
    let w = mos.finger_width.0;
    let l = mos.length.0;
    let pitch = l + SD_STRIP;
    let strips = mos.fingers as i64 + 1;
    let diff_right = strips * SD_STRIP + mos.fingers as i64 * l;
    let last_gate = diff_right - SD_STRIP;

    let diff = Rect::new(0, 0, diff_right, w);
    layout.draw(Layer::Diff, diff);
    draw_channel_layers(layout, mos.flavour, diff);

    // gates and their bar
    for finger in 0..mos.fingers as i64 {
        let x = SD_STRIP + finger * pitch;
        layout.draw_net(Layer::Poly, Rect::new(x, -POLY_ENDCAP, x + l, w + BAR_TOP), gate);
    }
    layout.draw_net(Layer::Poly, Rect::new(GATE_PAD, w + BAR_BOTTOM, last_gate, w + BAR_TOP), gate);

    let bar_length = last_gate - GATE_PAD;
    let gate_cuts = cut_row(bar_length, LICON, LICON_SPACE, LICON_POLY_END);
    for &x in &gate_cuts {
        let x = GATE_PAD + x;
        layout.draw(Layer::Licon, Rect::new(x, w + GATE_CUT, x + LICON, w + GATE_CUT + LICON));
    }
    let first_cut = GATE_PAD + gate_cuts[0];
    let last_cut = GATE_PAD + gate_cuts[gate_cuts.len() - 1] + LICON;
    layout.draw(
        Layer::Npc,
        Rect::new(first_cut, w + GATE_CUT, last_cut, w + GATE_CUT + LICON).bloat(NPC_ENCLOSURE),
    );
    layout.draw_net(Layer::Li, Rect::new(GATE_PAD, w + GATE_CUT, last_gate, w + GATE_CUT + LICON), gate);

    let pad_cut = Rect::new(GATE_PAD, w + GATE_CUT, GATE_PAD + MCON, w + GATE_CUT + MCON);
    layout.draw(Layer::Mcon, pad_cut);
    let pad = Rect::new(
        pad_cut.x0 - MET1_SIDE,
        w + GATE_CUT - NPC_ENCLOSURE,
        pad_cut.x1 + MET1_SIDE,
        w + GATE_CUT + MCON + NPC_ENCLOSURE,
    );
    layout.draw_net(Layer::Met1, pad, gate);
    layout.port(Layer::Met1, pad, gate);

    // source and drain strips
    let (mcon_bottom, mcon_top) = strip_span(w);
    for strip in 0..strips {
        let x = strip * pitch;
        let is_drain = strip % 2 == 1;
        let net = if is_drain { drain } else { source };
        draw_strip_contacts(layout, x, w, net);
        let (bottom, top) = if is_drain {
            (mcon_bottom - MET1_END, w + DRAIN_BUS + BUS_HEIGHT)
        } else {
            (SOURCE_BUS, mcon_top + MET1_END)
        };
        layout.draw_net(
            Layer::Met1,
            Rect::new(x + LICON_DIFF_END - MET1_SIDE, bottom, x + LICON_DIFF_END + MCON + MET1_SIDE, top),
            net,
        );
    }

    // buses
    let last_source = (strips - 1) / 2 * 2;
    let last_drain = (strips - 2) / 2 * 2 + 1;
    let strap = |strip: i64| strip * pitch + LICON_DIFF_END - MET1_SIDE;
    let source_bus = Rect::new(strap(0), SOURCE_BUS, strap(last_source) + CONTACT_STRAP, SOURCE_BUS + BUS_HEIGHT);
    layout.draw_net(Layer::Met1, source_bus, source);
    layout.port(Layer::Met1, source_bus, source);
    let drain_bus = Rect::new(
        strap(1),
        w + DRAIN_BUS,
        strap(last_drain) + CONTACT_STRAP,
        w + DRAIN_BUS + BUS_HEIGHT,
    );
    layout.draw_net(Layer::Met1, drain_bus, drain);
    layout.port(Layer::Met1, drain_bus, drain);
}

/// Licons, li1 and mcons of one source or drain strip whose left edge is at
/// `x`, over a diffusion of height `w`.
pub(super) fn draw_strip_contacts(layout: &mut Layout, x: i64, w: i64, net: &str) {
    let rows = cut_row(w, LICON, LICON_SPACE, LICON_DIFF_END);
    for &y in &rows {
        layout.draw(Layer::Licon, Rect::new(x + LICON_DIFF_END, y, x + LICON_DIFF_END + LICON, y + LICON));
    }
    let (li_bottom, li_top) = li_span(w);
    layout.draw_net(
        Layer::Li,
        Rect::new(x + LICON_DIFF_END, li_bottom, x + LICON_DIFF_END + LI_WIDTH, li_top),
        net,
    );
    for y in cut_row(li_top - li_bottom, MCON, MCON_SPACE, 0) {
        let y = li_bottom + y;
        layout.draw(Layer::Mcon, Rect::new(x + LICON_DIFF_END, y, x + LICON_DIFF_END + MCON, y + MCON));
    }
}

/// Extent of a strip's li1, which ends an li1 end past its outer licons.
fn li_span(w: i64) -> (i64, i64) {
    let rows = cut_row(w, LICON, LICON_SPACE, LICON_DIFF_END);
    let bottom = (rows[0] - LI_END).min(0);
    let top = (rows[rows.len() - 1] + LICON + LI_END).max(w);
    (bottom, top)
}

/// Bottom and top of a strip's mcon column.
pub(super) fn strip_span(w: i64) -> (i64, i64) {
    let (li_bottom, li_top) = li_span(w);
    let mcons = cut_row(li_top - li_bottom, MCON, MCON_SPACE, 0);
    (li_bottom + mcons[0], li_bottom + mcons[mcons.len() - 1] + MCON)
}
