// ----------------------------------------------------------------------------
// row.rs : one row of two-finger units between dummies
// ----------------------------------------------------------------------------

use super::finger::{draw_channel_layers, draw_strip_contacts, strip_span};
use super::ring::enclose;
use crate::circuit::{Circuit, Device, Element, Mos, Site};
use crate::geometry::{Nm, Rect};
use crate::kit::Layer;
use crate::layout::Layout;
use crate::models::Flavour;
use crate::rules::*;

/// Most units in one row, which keeps it under about 60 um long at the
/// shortest length and every bus on one metal-2 line.
pub const MAX_UNITS: usize = 64;

/// One matched device of a row: its name and its drain and gate nets.
#[derive(Clone, Debug, PartialEq)]
pub(super) struct Member {
    pub name: String,
    pub drain: String,
    pub gate: String,
}

/// A row of units, each two fingers around its own drain strip, that share
/// their source strips, with one dummy finger at each end tied to the
/// source. `units` names the member of each unit from the left.
#[derive(Clone, Debug, PartialEq)]
pub(super) struct Row {
    pub flavour: Flavour,
    pub finger_width: Nm,
    pub length: Nm,
    pub members: Vec<Member>,
    pub units: Vec<usize>,
    pub source: String,
    pub body: String,
}

// ----------------------------------------------------------------------------
// Geometry of the row
// ----------------------------------------------------------------------------

// Strips are numbered from 0 at the left. Strip 2 + 2u is the drain of unit
// u, the odd strips and both outer strips are source. Gate g lies between
// strips g and g + 1; gates 0 and 2U + 1 are the dummies.

// Heights above the diffusion's top edge
const BAR_BOTTOM: i64   = 150;
const GATE_CUT: i64     = 300;
const BAR_TOP: i64      = GATE_CUT + LICON + LICON_POLY_SIDE;
const STRAP_BOTTOM: i64 = GATE_CUT - MET1_END;
const DUMMY_LI_TOP: i64 = GATE_CUT + LICON + LI_END;
const TOP_BUS: i64      = 700;

// Below the diffusion's bottom edge: top of the first bus
const BOTTOM_BUS: i64   = -250;

// Metal-2 buses and their vias
const BUS_HEIGHT: i64   = 320;
const BUS_PITCH: i64    = 520;
const VIA: i64          = 150;
const VIA_PAD: i64      = VIA + 2 * 55;
const LI_PAD: i64       = LICON + 2 * LI_END;

// Metal-2 tie from a top bus to a bottom bus, left of the diffusion
const TIE_LEFT: i64     = -400;
const TIE_RIGHT: i64    = -100;

// Dummy gate heads reach this far past the outer strips
const HEAD_OVERHANG: i64 = 20;

fn pitch(length: i64) -> i64 {
    length + SD_STRIP
}

fn strip_left(length: i64, strip: i64) -> i64 {
    strip * pitch(length)
}

fn gate_left(length: i64, gate: i64) -> i64 {
    SD_STRIP + gate * pitch(length)
}

impl Row {
    fn unit_count(&self) -> i64 {
        self.units.len() as i64
    }

    /// Nets of the top buses, in order from the diffusion up.
    fn gate_nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for member in &self.members {
            if !nets.contains(&member.gate) {
                nets.push(member.gate.clone());
            }
        }
        nets
    }

    /// Nets of the bottom buses, in order from the diffusion down: the
    /// drains in the members' order, then the source.
    fn bottom_nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for member in &self.members {
            if !nets.contains(&member.drain) {
                nets.push(member.drain.clone());
            }
        }
        nets.push(self.source.clone());
        nets
    }

    /// Net of a source or drain strip.
    fn strip_net(&self, strip: i64) -> &str {
        if strip % 2 == 0 && strip > 0 && strip < 2 * self.unit_count() + 2 {
            &self.members[self.units[(strip as usize - 2) / 2]].drain
        } else {
            &self.source
        }
    }

    // ------------------------------------------------------------------------
    // Circuit
    // ------------------------------------------------------------------------

    /// The members in their own order, then the dummy. Each unit holds one
    /// drain strip and, in two halves, one source strip; the dummy holds
    /// the two outer strips as drain and two halves as source.
    pub fn circuit(&self, name: String, ports: &[&str]) -> Circuit {
        let w = self.finger_width.um();
        let strip = SD_STRIP as f64 / 1000.0;
        let area = strip * w;
        let perimeter = 2.0 * (strip + w);
        let mos = |fingers: u32, drains: f64, sources: f64| Mos {
            flavour: self.flavour,
            finger_width: self.finger_width,
            length: self.length,
            fingers,
            drain_area: drains * area,
            source_area: sources * area,
            drain_perimeter: drains * perimeter,
            source_perimeter: sources * perimeter,
        };

        let mut circuit = Circuit::new(name, ports);
        for (index, member) in self.members.iter().enumerate() {
            let units = self.units.iter().filter(|&&u| u == index).count() as u32;
            circuit.devices.push(Device {
                name: member.name.clone(),
                element: Element::Mos(mos(2 * units, units as f64, units as f64)),
                nets: vec![member.drain.clone(), member.gate.clone(), self.source.clone(), self.body.clone()],
            });
        }
        circuit.devices.push(Device {
            name: "MDUM".to_string(),
            element: Element::Mos(mos(2, 2.0, 1.0)),
            nets: vec![self.source.clone(), self.source.clone(), self.source.clone(), self.body.clone()],
        });

        let l = self.length.0;
        let centre_y = self.finger_width.0 as f64 / 2.0;
        for (unit, &member) in self.units.iter().enumerate() {
            for gate in [1 + 2 * unit as i64, 2 + 2 * unit as i64] {
                circuit.sites.push(Site {
                    device: self.members[member].name.clone(),
                    x: gate_left(l, gate) as f64 + l as f64 / 2.0,
                    y: centre_y,
                });
            }
        }
        circuit
    }

    // ------------------------------------------------------------------------
    // Layout
    // ------------------------------------------------------------------------

    /// The row in its own p-tap ring, with every port on a metal-2 bus
    /// except the body, which is the ring. `ports` lists the ports to
    /// label; a net of a top and a bottom bus is labelled on the bottom one.
    pub fn layout(&self, name: String, ports: &[String]) -> Layout {
        let mut row = Layout::new(name);
        self.draw_row(&mut row, ports);

        enclose(&row, &self.body).0
    }

    /// The row with the diffusion's lower-left corner at the origin.
    fn draw_row(&self, layout: &mut Layout, ports: &[String]) {
        let w = self.finger_width.0;
        let l = self.length.0;
        let units = self.unit_count();
        let last_strip = 2 * units + 2;
        let diff = Rect::new(0, 0, strip_left(l, last_strip) + SD_STRIP, w);
        layout.draw(Layer::Diff, diff);
        draw_channel_layers(layout, self.flavour, diff);

        let gate_nets = self.gate_nets();
        let bottom_nets = self.bottom_nets();
        let top_bus = |net: &str| {
            let index = gate_nets.iter().position(|n| n == net).unwrap_or(0) as i64;
            w + TOP_BUS + index * BUS_PITCH
        };
        let bottom_bus = |net: &str| {
            let index = bottom_nets.iter().position(|n| n == net).unwrap_or(0) as i64;
            BOTTOM_BUS - BUS_HEIGHT - index * BUS_PITCH
        };
        let mut spans: Vec<(String, i64, i64, i64)> = Vec::new();

        // gates: every finger, then each unit's bar and contact
        for gate in 0..2 * units + 2 {
            let x = gate_left(l, gate);
            let net = if gate == 0 || gate == 2 * units + 1 {
                self.source.as_str()
            } else {
                self.members[self.units[(gate as usize - 1) / 2]].gate.as_str()
            };
            layout.draw_net(Layer::Poly, Rect::new(x, -POLY_ENDCAP, x + l, w + BAR_TOP), net);
        }
        for (unit, &member) in self.units.iter().enumerate() {
            let unit = unit as i64;
            let net = self.members[member].gate.as_str();
            let bar = Rect::new(gate_left(l, 1 + 2 * unit), w + BAR_BOTTOM, gate_left(l, 2 + 2 * unit) + l, w + BAR_TOP);
            layout.draw_net(Layer::Poly, bar, net);
            let centre = strip_left(l, 2 + 2 * unit) + SD_STRIP / 2;
            let cut = Rect::new(centre - LICON / 2, w + GATE_CUT, centre + LICON / 2, w + GATE_CUT + LICON);
            layout.draw(Layer::Licon, cut);
            layout.draw(Layer::Npc, cut.bloat(NPC_ENCLOSURE));
            layout.draw_net(Layer::Li, Rect::new(centre - LI_PAD / 2, cut.y0, centre + LI_PAD / 2, cut.y1), net);
            layout.draw(Layer::Mcon, cut);
            let bus = top_bus(net);
            let strap = Rect::new(centre - CONTACT_STRAP / 2, w + STRAP_BOTTOM, centre + CONTACT_STRAP / 2, bus + BUS_HEIGHT);
            layout.draw_net(Layer::Met1, strap, net);
            let pad = draw_via(layout, centre, bus, net);
            spans.push((net.to_string(), bus, pad.x0, pad.x1));
        }

        // dummy heads, tied through li1 to the outer source strips
        let right_strip = strip_left(l, last_strip);
        let heads = [
            (Rect::new(-HEAD_OVERHANG, w + BAR_BOTTOM, gate_left(l, 0) + l, w + BAR_TOP), 0),
            (Rect::new(gate_left(l, 2 * units + 1), w + BAR_BOTTOM, right_strip + SD_STRIP + HEAD_OVERHANG, w + BAR_TOP), right_strip),
        ];
        for (head, strip) in heads {
            layout.draw_net(Layer::Poly, head, &self.source);
            let x = strip + LICON_DIFF_END;
            let cut = Rect::new(x, w + GATE_CUT, x + LICON, w + GATE_CUT + LICON);
            layout.draw(Layer::Licon, cut);
            layout.draw(Layer::Npc, cut.bloat(NPC_ENCLOSURE));
            layout.draw_net(Layer::Li, Rect::new(x, w - LI_END, x + LI_WIDTH, w + DUMMY_LI_TOP), &self.source);
        }

        // source and drain strips, each strapped down to its bus
        let (_, mcon_top) = strip_span(w);
        for strip in 0..=last_strip {
            let x = strip_left(l, strip);
            let net = self.strip_net(strip).to_string();
            draw_strip_contacts(layout, x, w, &net);
            let centre = x + SD_STRIP / 2;
            let bus = bottom_bus(&net);
            let strap = Rect::new(centre - CONTACT_STRAP / 2, bus, centre + CONTACT_STRAP / 2, mcon_top + MET1_END);
            layout.draw_net(Layer::Met1, strap, &net);
            let pad = draw_via(layout, centre, bus, &net);
            spans.push((net, bus, pad.x0, pad.x1));
        }

        // a net on both a top and a bottom bus is tied at the left
        let tied: Vec<&String> = gate_nets.iter().filter(|n| bottom_nets.contains(n)).collect();
        for net in &tied {
            let (top, bottom) = (top_bus(net), bottom_bus(net));
            layout.draw_net(Layer::Met2, Rect::new(TIE_LEFT, bottom, TIE_RIGHT, top + BUS_HEIGHT), net);
            spans.push((net.to_string(), top, TIE_LEFT, TIE_RIGHT));
            spans.push((net.to_string(), bottom, TIE_LEFT, TIE_RIGHT));
        }

        // the buses, each spanning its vias
        let mut buses: Vec<(String, i64, i64, i64)> = Vec::new();
        for (net, y, x0, x1) in spans {
            match buses.iter_mut().find(|b| b.0 == net && b.1 == y) {
                Some(bus) => {
                    bus.2 = bus.2.min(x0);
                    bus.3 = bus.3.max(x1);
                }
                None => buses.push((net, y, x0, x1)),
            }
        }
        for (net, y, x0, x1) in buses {
            let rect = Rect::new(x0, y, x1, y + BUS_HEIGHT);
            layout.draw_net(Layer::Met2, rect, &net);
            let labelled = ports.contains(&net) && (y < 0 || !bottom_nets.contains(&net));
            if labelled {
                layout.port(Layer::Met2, rect, &net);
            }
        }
    }
}

/// A via on a metal-1 landing pad centred at `x`, on the bus whose bottom
/// is at `bus`; returns the pad.
fn draw_via(layout: &mut Layout, x: i64, bus: i64, net: &str) -> Rect {
    let pad = Rect::new(x - VIA_PAD / 2, bus, x + VIA_PAD / 2, bus + BUS_HEIGHT);
    layout.draw_net(Layer::Met1, pad, net);
    let y = bus + (BUS_HEIGHT - VIA) / 2;
    layout.draw(Layer::Via, Rect::new(x - VIA / 2, y, x + VIA / 2, y + VIA));
    pad
}
