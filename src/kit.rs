// ----------------------------------------------------------------------------
// kit.rs : process kit layers and model bins
// ----------------------------------------------------------------------------

use std::collections::HashMap;
use std::env::VarError;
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
    Hvntm,
    LvNative,
    Via2,
    Met3,
    Via3,
    Met4,
    Capm,
    Rpm,
    PolyRes,
    Diode,
}

/// Purpose of a shape on its layer.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Purpose {
    Drawing,
    Pin,
    Label,
}

impl Layer {
    pub const ALL: [Layer; 25] = [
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
        Layer::Hvntm,
        Layer::LvNative,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Capm,
        Layer::Rpm,
        Layer::PolyRes,
        Layer::Diode,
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
            Layer::Hvntm => "hvntm",
            Layer::LvNative => "areaid",
            Layer::Via2 => "via2",
            Layer::Met3 => "met3",
            Layer::Via3 => "via3",
            Layer::Met4 => "met4",
            Layer::Capm => "capm",
            Layer::Rpm => "rpm",
            Layer::PolyRes => "poly",
            Layer::Diode => "areaid",
        }
    }

    /// Markers are drawn only: they carry no pins or labels, and their
    /// entries share the name of another layer (areaid, poly).
    pub fn is_marker(self) -> bool {
        matches!(self, Layer::LvNative | Layer::PolyRes | Layer::Diode)
    }

    /// Entry of a layer and purpose in the layer properties, such as
    /// diff.drawing. The outline draws on its boundary purpose, and the
    /// markers on areaid.lvNative, poly.res and areaid.diode.
    pub fn entry(self, purpose: Purpose) -> String {
        let purpose = match (self, purpose) {
            (Layer::Boundary, Purpose::Drawing) => "boundary",
            (Layer::LvNative, Purpose::Drawing) => "lvNative",
            (Layer::PolyRes, Purpose::Drawing) => "res",
            (Layer::Diode, Purpose::Drawing) => "diode",
            (_, Purpose::Drawing) => "drawing",
            (_, Purpose::Pin) => "pin",
            (_, Purpose::Label) => "label",
        };
        format!("{}.{purpose}", self.kit_name())
    }

    /// Routing layers carry pins and labels and appear in the LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Li => Some("li1"),
            Layer::Met1 => Some("met1"),
            Layer::Met2 => Some("met2"),
            Layer::Met3 => Some("met3"),
            Layer::Met4 => Some("met4"),
            _ => None,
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

    /// The smallest bin that covers every one of `bins`.
    pub fn span(bins: &[Bin]) -> Option<Bin> {
        bins.iter().copied().reduce(|a, b| Bin {
            lmin: a.lmin.min(b.lmin),
            lmax: a.lmax.max(b.lmax),
            wmin: a.wmin.min(b.wmin),
            wmax: a.wmax.max(b.wmax),
        })
    }

    /// The sizes from (`wmin`, `lmin`) up to the span of `bins` that no bin
    /// holds, as the smallest bin around them, or None when the bins tile
    /// that range. Each cell of the grid that the bin edges draw is tried
    /// at its centre, so a hole of any area is found.
    pub fn uncovered(bins: &[Bin], wmin: i64, lmin: i64) -> Option<Bin> {
        let span = Bin::span(bins)?;
        if span.wmax < wmin || span.lmax < lmin {
            return Some(Bin { lmin, lmax: lmin, wmin, wmax: wmin });
        }
        let edges = |low: i64, high: i64, ends: &dyn Fn(&Bin) -> [i64; 2]| {
            let mut edges: Vec<i64> = bins.iter().flat_map(ends).chain([low, high]).collect();
            edges.retain(|edge| (low..=high).contains(edge));
            edges.sort_unstable();
            edges.dedup();
            edges
        };
        let widths = edges(wmin, span.wmax, &|bin| [bin.wmin, bin.wmax]);
        let lengths = edges(lmin, span.lmax, &|bin| [bin.lmin, bin.lmax]);

        // doubled sizes, so that each centre is a whole number
        let mut holes = Vec::new();
        for w in widths.windows(2) {
            for l in lengths.windows(2) {
                let (w2, l2) = (w[0] + w[1], l[0] + l[1]);
                let held = bins.iter().any(|bin| {
                    (2 * bin.wmin..=2 * bin.wmax).contains(&w2) && (2 * bin.lmin..=2 * bin.lmax).contains(&l2)
                });
                if !held {
                    holes.push(Bin { lmin: l[0], lmax: l[1], wmin: w[0], wmax: w[1] });
                }
            }
        }
        Bin::span(&holes)
    }
}

/// Sane bin edges, in nanometres. A card outside them holds a unit slip, and
/// the upper edge also bounds every finger device drawn from the bins.
pub const MIN_BIN_EDGE: i64 = 10;
pub const MAX_BIN_EDGE: i64 = 2_000_000;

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

pub const LAYER_PROPERTIES: &str = "libs.tech/klayout/tech";
pub const FET_MODELS: &str = "libs.tech/combined/continuous/models_fet.spice";

impl Kit {
    /// The kit named by $PDK (default sky130A) under $PDK_ROOT.
    pub fn from_env() -> Result<Kit, Error> {
        let root = match std::env::var_os("PDK_ROOT") {
            None => return Err(Error::Kit("PDK_ROOT is not set, so no process kit can be found".to_string())),
            Some(root) if root.is_empty() => {
                return Err(Error::Kit("PDK_ROOT is empty, so no process kit can be found".to_string()))
            }
            Some(root) => PathBuf::from(root),
        };
        let name = match std::env::var("PDK") {
            Err(VarError::NotPresent) => "sky130A".to_string(),
            Err(VarError::NotUnicode(name)) => {
                return Err(Error::Kit(format!("PDK {} is not UTF-8, so it names no kit", name.to_string_lossy())))
            }
            Ok(name) if name.is_empty() => {
                return Err(Error::Kit("PDK is empty, so no process kit can be found (leave it unset for sky130A)".to_string()))
            }
            Ok(name) => name,
        };
        Kit::open(&root, &name)
    }

    pub fn open(pdk_root: &Path, name: &str) -> Result<Kit, Error> {
        if name.is_empty() {
            return Err(Error::Kit("the kit name is empty".to_string()));
        }
        let root = pdk_root.join(name);
        if !root.is_dir() {
            let missing = match (is_file(pdk_root), is_file(&root)) {
                (true, _) => format!("PDK_ROOT {} is a file, not a folder", pdk_root.display()),
                (_, true) => format!("{} is a file, not a folder", root.display()),
                _ => format!("{} is not a folder", root.display()),
            };
            return Err(Error::Kit(format!("kit {name} not found: {missing}")));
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
        let bins = parse_bins(&text).map_err(|err| {
            Error::Kit(format!("kit {name}: transistor models {}: {err}", models.display()))
        })?;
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
                "kit {}: layer {} is missing from its layer properties",
                self.name,
                layer.entry(purpose)
            ))
        })
    }

    /// Bins of the model behind a kit subcircuit, such as nshort_model.
    pub fn bins(&self, model: &str) -> Result<&[Bin], Error> {
        self.bins
            .get(model)
            .map(|bins| bins.as_slice())
            .ok_or_else(|| {
                Error::Kit(format!(
                    "kit {}: its transistor models {} hold no bins of {model}",
                    self.name,
                    self.models_file().display()
                ))
            })
    }

    /// The file whose model cards give the bins.
    pub fn models_file(&self) -> PathBuf {
        self.root.join(FET_MODELS)
    }
}

/// A path that exists and is not a folder, following links.
fn is_file(path: &Path) -> bool {
    fs::metadata(path).is_ok_and(|metadata| !metadata.is_dir())
}

/// Entries such as `<name>diff.drawing - 65/20</name>`. An entry that the
/// primitives read must be whole, and every layer's drawing entry must be
/// there; pins and labels are looked up when a cell is drawn.
fn parse_layer_properties(text: &str, kit: &str) -> Result<LayerMap, Error> {
    let mut wanted = HashMap::new();
    for layer in Layer::ALL {
        wanted.insert(layer.entry(Purpose::Drawing), (layer, Purpose::Drawing));
        if !layer.is_marker() {
            for purpose in [Purpose::Pin, Purpose::Label] {
                wanted.insert(layer.entry(purpose), (layer, purpose));
            }
        }
    }

    let mut layers = LayerMap::new();
    for line in text.lines() {
        let Some(body) = line.trim().strip_prefix("<name>").and_then(|s| s.strip_suffix("</name>")) else {
            continue;
        };
        let mut words = body.split_whitespace();
        let Some(&key) = words.next().and_then(|entry| wanted.get(entry)) else {
            continue;
        };
        let numbers = match (words.next(), words.next(), words.next()) {
            (Some("-"), Some(numbers), None) => gds_numbers(numbers),
            _ => None,
        };
        let Some(numbers) = numbers else {
            return Err(Error::Kit(format!(
                "kit {kit}: layer properties entry {body} is garbled"
            )));
        };
        if let Some(earlier) = layers.insert(key, numbers) {
            if earlier != numbers {
                return Err(Error::Kit(format!(
                    "kit {kit}: layer {} appears twice in its layer properties, as {}/{} and {}/{}",
                    key.0.entry(key.1),
                    earlier.0,
                    earlier.1,
                    numbers.0,
                    numbers.1
                )));
            }
        }
    }

    for layer in Layer::ALL {
        if !layers.contains_key(&(layer, Purpose::Drawing)) {
            return Err(Error::Kit(format!(
                "kit {kit}: layer {} is missing from its layer properties",
                layer.entry(Purpose::Drawing)
            )));
        }
    }
    Ok(layers)
}

/// GDS layer and datatype written as 65/20.
fn gds_numbers(text: &str) -> Option<(i16, i16)> {
    let (layer, datatype) = text.split_once('/')?;
    let number = |text: &str| text.parse::<i16>().ok().filter(|n| *n >= 0);
    Some((number(layer)?, number(datatype)?))
}

// ----------------------------------------------------------------------------
// Model cards
// ----------------------------------------------------------------------------

const EDGES: [&str; 4] = ["lmin", "lmax", "wmin", "wmax"];

/// One `.model NAME.N` card being read: name, bin number and its words.
struct Card {
    model: String,
    number: String,
    words: Vec<String>,
}

/// Bins from `.model NAME.N nmos` cards with lmin, lmax, wmin and wmax in
/// metres. A binned card without all four, or with one garbled or out of
/// range, is refused rather than dropped, because a missing bin would later
/// be blamed on a legal size.
fn parse_bins(text: &str) -> Result<HashMap<String, Vec<Bin>>, String> {
    let mut bins: HashMap<String, Vec<Bin>> = HashMap::new();
    let mut current: Option<Card> = None;

    for line in text.lines() {
        let line = line.trim();
        if line.to_ascii_lowercase().starts_with(".model") {
            if let Some(card) = current.take() {
                add_card(card, &mut bins)?;
            }
            current = line.split_whitespace().nth(1).and_then(|full| {
                let (model, number) = full.rsplit_once('.')?;
                let binned = !number.is_empty() && number.chars().all(|c| c.is_ascii_digit());
                binned.then(|| Card {
                    model: model.to_string(),
                    number: number.to_string(),
                    words: Vec::new(),
                })
            });
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(card) = current.as_mut() {
                let spaced = rest.replace('=', " = ");
                card.words.extend(spaced.split_whitespace().map(String::from));
            }
            continue;
        }
        if !line.is_empty() && !line.starts_with('*') {
            if let Some(card) = current.take() {
                add_card(card, &mut bins)?;
            }
        }
    }
    if let Some(card) = current.take() {
        add_card(card, &mut bins)?;
    }
    Ok(bins)
}

fn add_card(card: Card, bins: &mut HashMap<String, Vec<Bin>>) -> Result<(), String> {
    let name = format!("model card {} bin {}", card.model, card.number);
    let mut values: [Option<i64>; 4] = [None; 4];
    for window in card.words.windows(3) {
        if window[1] != "=" {
            continue;
        }
        let key = window[0].to_ascii_lowercase();
        let Some(slot) = EDGES.iter().position(|edge| *edge == key) else {
            continue;
        };
        let text = &window[2];
        let metres: f64 = text
            .parse()
            .map_err(|_| format!("{name}: {key} of {text} is not a number"))?;
        let nm = metres * 1e9;
        if !(MIN_BIN_EDGE as f64..=MAX_BIN_EDGE as f64).contains(&nm) {
            return Err(format!(
                "{name}: {key} of {text} m lies outside {MIN_BIN_EDGE} nm to {MAX_BIN_EDGE} nm"
            ));
        }
        if values[slot].replace(nm.round() as i64).is_some() {
            return Err(format!("{name}: {key} is given twice"));
        }
    }

    let mut edges = [0; 4];
    for (slot, edge) in EDGES.iter().enumerate() {
        edges[slot] = values[slot].ok_or_else(|| format!("{name}: {edge} is missing"))?;
    }
    let [lmin, lmax, wmin, wmax] = edges;
    if lmin > lmax || wmin > wmax {
        return Err(format!(
            "{name}: lmin {lmin} nm, lmax {lmax} nm, wmin {wmin} nm and wmax {wmax} nm do not make a bin"
        ));
    }
    bins.entry(card.model).or_default().push(Bin { lmin, lmax, wmin, wmax });
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn span_of_bins() {
        let low = Bin { lmin: 150, lmax: 180, wmin: 420, wmax: 1000 };
        let high = Bin { lmin: 180, lmax: 500, wmin: 1000, wmax: 3000 };
        let whole = Bin { lmin: 150, lmax: 500, wmin: 420, wmax: 3000 };
        assert_eq!(Bin::span(&[low, high]), Some(whole));
        assert_eq!(Bin::span(&[high, low]), Some(whole));
        assert_eq!(Bin::span(&[]), None);
    }

    // ------------------------------------------------------------------------
    // Holes among the bins
    // ------------------------------------------------------------------------

    /// Four bins that tile w 420 to 3000 nm and l 150 to 500 nm, meeting
    /// at w 1000 nm and l 180 nm.
    fn quarters() -> [Bin; 4] {
        [
            Bin { lmin: 150, lmax: 180, wmin: 420, wmax: 1000 },
            Bin { lmin: 180, lmax: 500, wmin: 420, wmax: 1000 },
            Bin { lmin: 150, lmax: 180, wmin: 1000, wmax: 3000 },
            Bin { lmin: 180, lmax: 500, wmin: 1000, wmax: 3000 },
        ]
    }

    #[test]
    fn tiled_bins_leave_no_hole() {
        assert_eq!(Bin::uncovered(&quarters(), 420, 150), None);
        let mut reversed = quarters();
        reversed.reverse();
        assert_eq!(Bin::uncovered(&reversed, 420, 150), None);

        // bins that reach below the minimums
        assert_eq!(Bin::uncovered(&quarters(), 1000, 180), None);
        assert_eq!(Bin::uncovered(&[], 420, 150), None);
    }

    #[test]
    fn each_missing_bin_is_the_hole() {
        for missing in 0..4 {
            let mut bins = quarters().to_vec();
            bins.remove(missing);
            assert_eq!(Bin::uncovered(&bins, 420, 150), Some(quarters()[missing]), "bin {missing} left out");
        }
    }

    #[test]
    fn bins_short_of_the_minimums_leave_a_hole() {
        let narrow_gone = &quarters()[2..];
        assert_eq!(
            Bin::uncovered(narrow_gone, 420, 150),
            Some(Bin { lmin: 150, lmax: 500, wmin: 420, wmax: 1000 })
        );
        assert_eq!(Bin::uncovered(narrow_gone, 1000, 150), None);
        assert_eq!(Bin::uncovered(narrow_gone, 995, 150), Some(Bin { lmin: 150, lmax: 500, wmin: 995, wmax: 1000 }));

        let short_gone = [quarters()[1], quarters()[3]];
        assert_eq!(Bin::uncovered(&short_gone, 420, 180), None);
        assert_eq!(Bin::uncovered(&short_gone, 420, 175), Some(Bin { lmin: 175, lmax: 180, wmin: 420, wmax: 3000 }));
    }

    #[test]
    fn holes_far_apart_are_spanned() {
        let bins = [quarters()[1], quarters()[2]];
        assert_eq!(Bin::uncovered(&bins, 420, 150), Some(Bin { lmin: 150, lmax: 500, wmin: 420, wmax: 3000 }));
    }

    #[test]
    fn bins_below_the_minimums_leave_nothing_covered() {
        let bins = [Bin { lmin: 150, lmax: 180, wmin: 100, wmax: 400 }];
        assert_eq!(Bin::uncovered(&bins, 420, 150), Some(Bin { lmin: 150, lmax: 150, wmin: 420, wmax: 420 }));
    }

    #[test]
    fn bins_from_cards() {
        let text = ".model nshort_model.1 nmos\n+ level = 54 lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7\n+ wmax = 1E-6 version = 4.5\n\n.model nshort_model.2 nmos\n+ lmin = 1.8e-07 lmax = 2.5e-07 wmin = 4.2e-07 wmax = 1e-06\n";
        let bins = parse_bins(text).unwrap();
        let short = &bins["nshort_model"];
        assert_eq!(short.len(), 2);
        assert_eq!(short[0], Bin { lmin: 150, lmax: 180, wmin: 420, wmax: 1000 });
    }

    // ------------------------------------------------------------------------
    // Model cards
    // ------------------------------------------------------------------------

    /// Bin 7 of nshort_model with its edges as given.
    fn card(lmin: &str, lmax: &str, wmin: &str, wmax: &str) -> String {
        format!(
            ".model nshort_model.7 nmos\n+ level = 54 lmin = {lmin} lmax = {lmax}\n* comment\n+ wmin = {wmin} wmax = {wmax}\n"
        )
    }

    fn card_error(text: &str) -> String {
        parse_bins(text).expect_err("the card must be refused")
    }

    #[test]
    fn garbled_edge_is_refused() {
        let text = card_error(&card("5E-7x", "1E-6", "1E-6", "3E-6"));
        assert!(text.contains("nshort_model bin 7") && text.contains("lmin of 5E-7x"), "{text}");
        let text = card_error(&card("5E-7", "1E-6", "1E-6", "NaN"));
        assert!(text.contains("nshort_model bin 7") && text.contains("wmax"), "{text}");
    }

    #[test]
    fn missing_edge_is_refused() {
        let whole = card("5E-7", "1E-6", "1E-6", "3E-6");
        for edge in EDGES {
            let text = whole.replace(&format!("{edge} = "), "skipped = ");
            let message = card_error(&text);
            assert!(message.contains("nshort_model bin 7") && message.contains(&format!("{edge} is missing")), "{message}");
        }
        let message = card_error(&format!("{whole}+ lmin = 5E-7\n"));
        assert!(message.contains("lmin is given twice"), "{message}");
    }

    #[test]
    fn edges_within_sanity_range() {
        assert!(parse_bins(&card("1E-8", "1E-6", "1E-6", "2E-3")).is_ok());
        let text = card_error(&card("1E-8", "1E-6", "1E-6", "2.000005E-3"));
        assert!(text.contains("wmax of 2.000005E-3 m lies outside 10 nm to 2000000 nm"), "{text}");
        let text = card_error(&card("5E-9", "1E-6", "1E-6", "2E-3"));
        assert!(text.contains("lmin of 5E-9 m lies outside"), "{text}");
        let text = card_error(&card("5E-7", "1E-6", "1E-6", "1E3"));
        assert!(text.contains("wmax of 1E3 m"), "{text}");
    }

    #[test]
    fn edges_in_order() {
        assert!(parse_bins(&card("5E-7", "5E-7", "1E-6", "1E-6")).is_ok());
        let text = card_error(&card("5.05E-7", "5E-7", "1E-6", "3E-6"));
        assert!(text.contains("nshort_model bin 7") && text.contains("do not make a bin"), "{text}");
        let text = card_error(&card("5E-7", "1E-6", "3.005E-6", "3E-6"));
        assert!(text.contains("nshort_model bin 7") && text.contains("do not make a bin"), "{text}");
    }

    #[test]
    fn unbinned_cards_and_spacing() {
        let text = ".model sky130_base nmos\n+ lmin = garbled\n.model nshort_model.3 nmos\n+ lmin=5E-7 lmax =1E-6 wmin= 1E-6 wmax = 3E-6\n";
        let bins = parse_bins(text).unwrap();
        assert_eq!(bins["nshort_model"], [Bin { lmin: 500, lmax: 1000, wmin: 1000, wmax: 3000 }]);
        assert!(!bins.contains_key("sky130_base"));
    }

    // ------------------------------------------------------------------------
    // Layer properties
    // ------------------------------------------------------------------------

    /// Properties with every entry the primitives read, numbered in order.
    fn properties() -> String {
        let mut text = String::new();
        for (index, layer) in Layer::ALL.iter().enumerate() {
            text += &format!("  <name>{} - {index}/20</name>\n", layer.entry(Purpose::Drawing));
        }
        text + "  <name>met1.pin - 68/16</name>\n  <name>met1.label - 68/5</name>\n"
    }

    #[test]
    fn whole_properties_load() {
        let layers = parse_layer_properties(&properties(), "nokit").unwrap();
        assert_eq!(layers[&(Layer::Met1, Purpose::Pin)], (68, 16));
        assert_eq!(layers[&(Layer::Boundary, Purpose::Drawing)], (14, 20));
    }

    #[test]
    fn garbled_properties_fail() {
        let err = parse_layer_properties("<name>diff.drawing - 65/20</name>\n", "nokit").unwrap_err();
        assert!(err.to_string().contains("missing"), "{err}");

        for garbled in ["0/2O", "0-20", "0/20 x", "-1/20", "0/", "0/40000"] {
            let text = properties().replace("<name>diff.drawing - 0/20</name>", &format!("<name>diff.drawing - {garbled}</name>"));
            let err = parse_layer_properties(&text, "nokit").unwrap_err().to_string();
            assert!(err.contains("diff.drawing") && err.contains("garbled") && err.contains(garbled), "{err}");
        }
        let text = properties().replace("<name>met1.pin - 68/16</name>", "<name>met1.pin 68/16</name>");
        let err = parse_layer_properties(&text, "nokit").unwrap_err().to_string();
        assert!(err.contains("met1.pin") && err.contains("garbled"), "{err}");
    }

    #[test]
    fn boundary_purpose_is_the_outline_layer_only() {
        let text = properties().replace("<name>diff.drawing - 0/20</name>", "<name>diff.boundary - 65/4</name>");
        let err = parse_layer_properties(&text, "nokit").unwrap_err().to_string();
        assert!(err.contains("diff.drawing is missing"), "{err}");
    }

    #[test]
    fn markers_share_names_but_not_pins() {
        let text = properties() + "<name>poly.pin - 66/16</name>\n<name>areaid.pin - 81/99</name>\n";
        let layers = parse_layer_properties(&text, "nokit").unwrap();
        assert_eq!(layers[&(Layer::Poly, Purpose::Pin)], (66, 16));
        for marker in [Layer::PolyRes, Layer::Diode, Layer::LvNative] {
            assert!(layers.contains_key(&(marker, Purpose::Drawing)));
            assert!(!layers.contains_key(&(marker, Purpose::Pin)), "{marker:?}");
        }
        assert_eq!(Layer::PolyRes.entry(Purpose::Drawing), "poly.res");
        assert_eq!(Layer::Diode.entry(Purpose::Drawing), "areaid.diode");

        let text = properties().replace(&format!("<name>{} -", Layer::Diode.entry(Purpose::Drawing)), "<name>areaid.other -");
        let err = parse_layer_properties(&text, "nokit").unwrap_err().to_string();
        assert!(err.contains("areaid.diode is missing"), "{err}");
    }

    #[test]
    fn entry_given_twice_fails() {
        let text = properties() + "<name>met1.pin - 68/17</name>\n";
        let err = parse_layer_properties(&text, "nokit").unwrap_err().to_string();
        assert!(err.contains("met1.pin appears twice"), "{err}");
        assert!(parse_layer_properties(&(properties() + "<name>met1.pin - 68/16</name>\n"), "nokit").is_ok());
    }
}
