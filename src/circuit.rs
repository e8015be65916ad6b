// ----------------------------------------------------------------------------
// circuit.rs : devices, sizes and nets, written as SPICE
// ----------------------------------------------------------------------------

use std::fmt::Write;

use crate::geometry::{um_text, Nm};
use crate::models::Flavour;
use crate::Error;

/// A transistor drawn as parallel fingers that share their diffusion.
#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub flavour: Flavour,
    pub finger_width: Nm,
    pub length: Nm,
    pub fingers: u32,
    /// Drain and source junctions, in um^2 and um, from the drawn strips.
    pub drain_area: f64,
    pub source_area: f64,
    pub drain_perimeter: f64,
    pub source_perimeter: f64,
}

/// One MIM capacitor of sky130_fd_pr__cap_mim_m3_1, its top plate first.
#[derive(Clone, Debug, PartialEq)]
pub struct Mim {
    pub width: Nm,
    pub length: Nm,
}

/// One res_high_po body of a fixed-width bin, named by the bin's model.
#[derive(Clone, Debug, PartialEq)]
pub struct Resistor {
    pub model: &'static str,
    pub length: Nm,
}

/// One junction diode, anode first, its area in um^2 and perimeter in um.
#[derive(Clone, Debug, PartialEq)]
pub struct Diode {
    pub model: &'static str,
    pub area: f64,
    pub perimeter: f64,
}

/// An instance of another cell's subcircuit, its nets in that cell's port
/// order.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Element {
    Mos(Mos),
    Mim(Mim),
    Resistor(Resistor),
    Diode(Diode),
    Instance(Instance),
}

/// One device with its terminal nets, in the model's terminal order.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub element: Element,
    pub nets: Vec<String>,
}

/// Centre of one gate finger of a matched device, in nm in the drawing's
/// own frame. Only matched devices have sites; dummies have none.
#[derive(Clone, Debug, PartialEq)]
pub struct Site {
    pub device: String,
    pub x: f64,
    pub y: f64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    /// Where the matched devices' fingers are placed.
    pub sites: Vec<Site>,
}

impl Circuit {
    pub fn new(name: impl Into<String>, ports: &[&str]) -> Circuit {
        Circuit {
            name: name.into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            devices: Vec::new(),
            sites: Vec::new(),
        }
    }

    /// Copy every device of `child` into this circuit. Each port of the
    /// child is joined to the net that `connections` gives it, and its inner
    /// nets become PREFIX_NET. A lone device takes the prefix as its name,
    /// and the others PREFIX_NAME.
    pub fn place(&mut self, prefix: &str, child: &Circuit, connections: &[(&str, &str)]) -> Result<(), Error> {
        for (port, _) in connections {
            if !child.ports.iter().any(|p| p == port) {
                return Err(Error::Pattern(format!("{} has no port {port}", child.name)));
            }
        }
        let mut nets = Vec::with_capacity(child.ports.len());
        for port in &child.ports {
            let joined: Vec<&str> = connections.iter().filter(|(p, _)| p == port).map(|(_, net)| *net).collect();
            match joined.as_slice() {
                [net] => nets.push((port.as_str(), *net)),
                [] => return Err(Error::Pattern(format!("port {port} of {} is not connected at {prefix}", child.name))),
                _ => return Err(Error::Pattern(format!("port {port} of {} is connected twice at {prefix}", child.name))),
            }
        }
        let net_of = |net: &str| match nets.iter().find(|(port, _)| *port == net) {
            Some((_, outer)) => outer.to_string(),
            None => format!("{prefix}_{net}"),
        };
        let lone = child.devices.len() == 1;
        for device in &child.devices {
            let name = if lone { prefix.to_string() } else { format!("{prefix}_{}", device.name) };
            if self.devices.iter().any(|d| d.name == name) {
                return Err(Error::Pattern(format!("{} holds two devices named {name}", self.name)));
            }
            self.devices.push(Device {
                name,
                element: device.element.clone(),
                nets: device.nets.iter().map(|net| net_of(net)).collect(),
            });
        }
        Ok(())
    }

    pub fn mos(&self) -> impl Iterator<Item = (&Device, &Mos)> {
        self.devices.iter().filter_map(|d| match &d.element {
            Element::Mos(mos) => Some((d, mos)),
            _ => None,
        })
    }

    /// The subcircuit, under a ruled banner naming the file and its kind.
    pub fn to_spice(&self, kind: &str, description: &str) -> String {
        let rule = format!("* {}", "-".repeat(76));
        let mut text = String::new();
        let _ = writeln!(text, "{rule}");
        let _ = writeln!(text, "* {}.spice : {kind}, generated by ferry build", self.name);
        let _ = writeln!(text, "{rule}");
        let _ = writeln!(text);
        let _ = writeln!(text, "* {description}");
        let _ = writeln!(text, ".subckt {} {}", self.name, self.ports.join(" "));
        for device in &self.devices {
            match &device.element {
                Element::Mos(mos) => {
                    let total = i128::from(mos.finger_width.0) * i128::from(mos.fingers);
                    let _ = writeln!(
                        text,
                        "X{} {} {} w={} l={} nf={} ad={} as={} pd={} ps={}",
                        device.name,
                        device.nets.join(" "),
                        mos.flavour.model(),
                        um_text(total),
                        mos.length.um_text(),
                        mos.fingers,
                        number(mos.drain_area),
                        number(mos.source_area),
                        number(mos.drain_perimeter),
                        number(mos.source_perimeter),
                    );
                }
                Element::Mim(mim) => {
                    let _ = writeln!(
                        text,
                        "X{} {} sky130_fd_pr__cap_mim_m3_1 w={} l={}",
                        device.name,
                        device.nets.join(" "),
                        mim.width.um_text(),
                        mim.length.um_text(),
                    );
                }
                Element::Resistor(resistor) => {
                    let _ = writeln!(
                        text,
                        "X{} {} {} l={}",
                        device.name,
                        device.nets.join(" "),
                        resistor.model,
                        resistor.length.um_text(),
                    );
                }
                Element::Instance(instance) => {
                    let _ = writeln!(text, "X{} {} {}", device.name, device.nets.join(" "), instance.cell);
                }
                Element::Diode(diode) => {
                    let _ = writeln!(
                        text,
                        "X{} {} {} area={} perim={}",
                        device.name,
                        device.nets.join(" "),
                        diode.model,
                        number(diode.area),
                        number(diode.perimeter),
                    );
                }
            }
        }
        let _ = writeln!(text, ".ends");
        text
    }
}

/// A value in micrometres to four decimals, without trailing zeros.
fn number(value: f64) -> String {
    let text = format!("{value:.4}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text.is_empty() || text == "-" {
        "0".to_string()
    } else {
        text.to_string()
    }
}
