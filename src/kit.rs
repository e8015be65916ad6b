// ----------------------------------------------------------------------------
// kit.rs : process kit layers and model bins
// ----------------------------------------------------------------------------

use std::collections::HashMap;
use std::fs;
use std::path::{Path, PathBuf};

use crate::Error;

/// Drawn layers that the primitives use.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Diff,
    Tap,
    Poly,
    Nsdm,
    Psdm,
    Lvtn,
    Hvi,
    Npc,
    Licon,
    Li,
    Mcon,
    Met1,
    Via,
    Met2,
    Boundary,
}

/// Purpose of a shape on its layer.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Purpose {
    Drawing,
    Pin,
    Label,
}

impl Layer {
    pub const ALL: [Layer; 15] = [
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Lvtn,
        Layer::Hvi,
        Layer::Npc,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via,
        Layer::Met2,
        Layer::Boundary,
    ];

    /// Name of the layer in the kit's KLayout layer properties.
    pub fn kit_name(self) -> &'static str {
        match self {
            Layer::Diff => "diff",
            Layer::Tap => "tap",
            Layer::Poly => "poly",
            Layer::Nsdm => "nsdm",
            Layer::Psdm => "psdm",
            Layer::Lvtn => "lvtn",
            Layer::Hvi => "hvi",
            Layer::Npc => "npc",
            Layer::Licon => "licon1",
            Layer::Li => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via => "via",
            Layer::Met2 => "met2",
            Layer::Boundary => "prBoundary",
        }
    }

    /// Routing layers carry pins and labels and appear in the LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            _ => None,
        }
    }
}

impl Purpose {
    fn kit_names(self) -> &'static [&'static str] {
        match self {
            Purpose::Drawing => &["drawing", "boundary"],
            Purpose::Pin => &["pin"],
            Purpose::Label => &["label"],
        }
    }
}

// ----------------------------------------------------------------------------
// Model bins
// ----------------------------------------------------------------------------

/// One bin of a binned model, lengths in nanometres, edges inclusive.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Bin {
    pub lmin: i64,
    pub lmax: i64,
    pub wmin: i64,
    pub wmax: i64,
}

impl Bin {
    pub fn holds(&self, w: i64, l: i64) -> bool {
        w >= self.wmin && w <= self.wmax && l >= self.lmin && l <= self.lmax
    }
}

// ----------------------------------------------------------------------------
// Kit
// ----------------------------------------------------------------------------

type LayerMap = HashMap<(Layer, Purpose), (i16, i16)>;

/// A process kit under PDK_ROOT: its GDS layer numbers and model bins.
#[derive(Clone, Debug)]
pub struct Kit {
    pub name: String,
    pub root: PathBuf,
    layers: LayerMap,
    bins: HashMap<String, Vec<Bin>>,
}

const LAYER_PROPERTIES: &str = "libs.tech/klayout/tech";
const FET_MODELS: &str = "libs.tech/combined/continuous/models_fet.spice";

impl Kit {
    /// The kit named by $PDK (default sky130A) under $PDK_ROOT.
    pub fn from_env() -> Result<Kit, Error> {
        let root = std::env::var("PDK_ROOT").map_err(|_| {
            Error::Kit("PDK_ROOT is not set, so no process kit can be found".to_string())
        })?;
        let name = std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string());
        Kit::open(Path::new(&root), &name)
    }

    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit, Error> {
        let root = pdk_root.join(name);
        if !root.is_dir() {
            return Err(Error::Kit(format!(
                "kit {name} not found: {} is not a folder",
                root.display()
            )));
        }
        let properties = root.join(LAYER_PROPERTIES).join(format!("{name}.lyp"));
        let text = fs::read_to_string(&properties).map_err(|err| {
            Error::Kit(format!(
                "kit {name}: cannot read its layer properties {}: {err}",
                properties.display()
            ))
        })?;
        let layers = parse_layer_properties(&text, name)?;
        let models = root.join(FET_MODELS);
        let text = fs::read_to_string(&models).map_err(|err| {
            Error::Kit(format!(
                "kit {name}: cannot read its transistor models {}: {err}",
                models.display()
            ))
        })?;
        let bins = parse_bins(&text);
        Ok(Kit {
            name: name.to_string(),
            root,
            layers,
            bins,
        })
    }

    /// GDS layer and datatype of a layer and purpose.
    pub fn gds(&self, layer: Layer, purpose: Purpose) -> Result<(i16, i16), Error> {
        self.layers.get(&(layer, purpose)).copied().ok_or_else(|| {
            Error::Kit(format!(
                "kit {}: no GDS layer for {}.{:?}",
                self.name,
                layer.kit_name(),
                purpose
            ))
        })
    }

    /// Bins of the model behind a kit subcircuit, such as nshort_model.
    pub fn bins(&self, model: &str) -> Result<&[Bin], Error> {
        self.bins
            .get(model)
            .map(|bins| bins.as_slice())
            .ok_or_else(|| Error::Kit(format!("kit {}: no bins for model {model}", self.name)))
    }
}

/// Entries such as `<name>diff.drawing - 65/20</name>`.
fn parse_layer_properties(text: &str, kit: &str) -> Result<LayerMap, Error> {
    let mut found: HashMap<(String, String), (i16, i16)> = HashMap::new();
    for line in text.lines() {
        let line = line.trim();
        let Some(body) = line.strip_prefix("<name>").and_then(|s| s.strip_suffix("</name>")) else {
            continue;
        };
        let Some((name, numbers)) = body.split_once(" - ") else {
            continue;
        };
        let Some((layer_name, purpose)) = name.split_once('.') else {
            continue;
        };
        let Some((layer, datatype)) = numbers.split_once('/') else {
            continue;
        };
        if let (Ok(layer), Ok(datatype)) = (layer.trim().parse(), datatype.trim().parse()) {
            found.insert((layer_name.to_string(), purpose.to_string()), (layer, datatype));
        }
    }

    let mut layers = HashMap::new();
    for layer in Layer::ALL {
        for purpose in [Purpose::Drawing, Purpose::Pin, Purpose::Label] {
            let hit = purpose
                .kit_names()
                .iter()
                .find_map(|p| found.get(&(layer.kit_name().to_string(), p.to_string())));
            if let Some(&numbers) = hit {
                layers.insert((layer, purpose), numbers);
            }
        }
        if !layers.contains_key(&(layer, Purpose::Drawing)) {
            return Err(Error::Kit(format!(
                "kit {kit}: layer {} is missing from its layer properties",
                layer.kit_name()
            )));
        }
    }
    Ok(layers)
}

/// Bins from `.model NAME.N nmos` cards with lmin, lmax, wmin and wmax in metres.
fn parse_bins(text: &str) -> HashMap<String, Vec<Bin>> {
    let mut bins: HashMap<String, Vec<Bin>> = HashMap::new();
    let mut current: Option<(String, [Option<i64>; 4])> = None;
    let finish = |current: &mut Option<(String, [Option<i64>; 4])>, bins: &mut HashMap<String, Vec<Bin>>| {
        if let Some((name, [Some(lmin), Some(lmax), Some(wmin), Some(wmax)])) = current.take() {
            bins.entry(name).or_default().push(Bin { lmin, lmax, wmin, wmax });
        }
    };

    for line in text.lines() {
        let line = line.trim();
        if line.starts_with(".model") {
            finish(&mut current, &mut bins);
            let mut words = line.split_whitespace().skip(1);
            if let Some(full) = words.next() {
                if let Some((base, index)) = full.rsplit_once('.') {
                    if index.chars().all(|c| c.is_ascii_digit()) {
                        current = Some((base.to_string(), [None; 4]));
                    }
                }
            }
            continue;
        }
        if !line.starts_with('+') {
            if !line.is_empty() && !line.starts_with('*') {
                finish(&mut current, &mut bins);
            }
            continue;
        }
        let Some((_, values)) = current.as_mut() else {
            continue;
        };
        let words: Vec<&str> = line[1..].split_whitespace().collect();
        for window in words.windows(3) {
            if window[1] != "=" {
                continue;
            }
            let slot = match window[0] {
                "lmin" => 0,
                "lmax" => 1,
                "wmin" => 2,
                "wmax" => 3,
                _ => continue,
            };
            if let Ok(metres) = window[2].parse::<f64>() {
                values[slot] = Some((metres * 1e9).round() as i64);
            }
        }
    }
    finish(&mut current, &mut bins);
    bins
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bins_from_cards() {
        let text = ".model nshort_model.1 nmos\n+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7\n+ wmax = 1E-6 version = 4.5\n\n.model nshort_model.2 nmos\n+ lmin = 1.8e-07 lmax = 2.5e-07 wmin = 4.2e-07 wmax = 1e-06\n";
        let bins = parse_bins(text);
        let short = &bins["nshort_model"];
        assert_eq!(short.len(), 2);
        assert_eq!(short[0], Bin { lmin: 150, lmax: 180, wmin: 420, wmax: 1000 });
    }

    #[test]
    fn garbled_properties_fail() {
        let err = parse_layer_properties("<name>diff.drawing - 65/20</name>\n", "nokit").unwrap_err();
        assert!(err.to_string().contains("missing"), "{err}");
    }
}
