// ----------------------------------------------------------------------------
// passives.rs : unit-cap array, resistor and photodiode views
// ----------------------------------------------------------------------------

mod common;

use common::{ferry, kit, scratch, views_of};
use ferry_readout::primitives::mim::MimArray;
use ferry_readout::primitives::photodiode::Photodiode;
use ferry_readout::primitives::resistor::PolyResistor;
use ferry_readout::{matrix, write_views, Error, Primitive};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsTextElem};
use lef21::LefLibrary;

fn message<T: std::fmt::Debug>(result: Result<T, Error>) -> String {
    result.expect_err("construction must fail").to_string()
}

fn spice(cell: &dyn Primitive) -> String {
    cell.circuit().to_spice(cell.kind(), &cell.description())
}

/// Instance lines of a subcircuit.
fn instances(text: &str) -> Vec<String> {
    text.lines().filter(|line| line.starts_with('X')).map(String::from).collect()
}

// ----------------------------------------------------------------------------
// Constructor limits
// ----------------------------------------------------------------------------

#[test]
fn unit_cap_array_limits() {
    assert!(MimArray::new(2000, 1, 1, false).is_ok());
    assert!(MimArray::new(30_000, 16, 16, true).is_ok());
    let text = message(MimArray::new(1995, 1, 1, false));
    assert!(text.contains("unit side of 1995 nm") && text.contains("minimum of 2000 nm"), "{text}");
    let text = message(MimArray::new(30_005, 1, 1, false));
    assert!(text.contains("unit side of 30005 nm") && text.contains("maximum of 30000 nm"), "{text}");
    assert!(message(MimArray::new(2002, 1, 1, false)).contains("grid"));
    for (rows, columns) in [(0, 1), (1, 0), (17, 1), (1, 17)] {
        let text = message(MimArray::new(2000, rows, columns, false));
        assert!(text.contains("outside 1 to 16"), "{rows} x {columns}: {text}");
    }
    for value in [i64::MAX, i64::MIN, -2000] {
        assert!(MimArray::new(value, 1, 1, false).is_err(), "unit side {value}");
    }
}

#[test]
fn resistor_limits() {
    for width in [350, 690, 1410] {
        assert!(PolyResistor::new(width, 510, 1).is_ok(), "{width}");
    }
    let text = message(PolyResistor::new(355, 2000, 1));
    assert!(text.contains("355 nm is not a bin") && text.contains("350, 690, 1410"), "{text}");
    assert!(message(PolyResistor::new(352, 2000, 1)).contains("grid"));
    let text = message(PolyResistor::new(350, 505, 1));
    assert!(text.contains("length of 505 nm") && text.contains("minimum of 510 nm"), "{text}");
    assert!(PolyResistor::new(350, 100_000, 32).is_ok());
    let text = message(PolyResistor::new(350, 100_005, 1));
    assert!(text.contains("length of 100005 nm") && text.contains("maximum of 100000 nm"), "{text}");
    assert!(message(PolyResistor::new(350, 2001, 1)).contains("grid"));
    for segments in [0, 33] {
        assert!(message(PolyResistor::new(350, 2000, segments)).contains("outside 1 to 32"), "{segments}");
    }
    for value in [i64::MAX, i64::MIN] {
        assert!(PolyResistor::new(value, 2000, 1).is_err() && PolyResistor::new(350, value, 1).is_err());
    }
}

#[test]
fn photodiode_limits() {
    assert!(Photodiode::new(1000, 1000).is_ok());
    assert!(Photodiode::new(100_000, 100_000).is_ok());
    let text = message(Photodiode::new(995, 1000));
    assert!(text.contains("width of 995 nm") && text.contains("minimum of 1000 nm"), "{text}");
    let text = message(Photodiode::new(1000, 100_005));
    assert!(text.contains("height of 100005 nm") && text.contains("maximum of 100000 nm"), "{text}");
    assert!(message(Photodiode::new(1000, 1002)).contains("grid"));
}

// ----------------------------------------------------------------------------
// Names
// ----------------------------------------------------------------------------

#[test]
fn names_round_trip_and_refuse() {
    let kit = kit();
    for name in ["mim_u2500_r3_c2_d1", "res_hpo_w1410_l510_s7", "photodiode_w1500_h4000"] {
        assert_eq!(matrix::by_name(&kit, name).unwrap().cell_name(), name);
    }
    for (name, expected) in [
        ("mim_u2000_r2_c2_d2", "dummy rings of 2 is outside 0 to 1"),
        ("mim_u2000_r2_c2", "unknown cell"),
        ("mim_u2000_r2_c2_d1_x", "unknown cell"),
        ("mim_u2000_r0_c2_d0", "outside 1 to 16"),
        ("mim_u2000_r99999999999999999999_c2_d0", "does not fit"),
        ("mim_u2000_r4294967297_c2_d0", "rows of 4294967297"),
        ("res_hpo_w355_l2000_s1", "not a bin"),
        ("res_hpo_w350_l2000", "unknown cell"),
        ("res_hpo_w350_l2000_s4294967297", "segments of 4294967297 is outside 1 to 32"),
        ("photodiode_w1000", "unknown cell"),
        ("photodiode_w1000_h1000_h1000", "unknown cell"),
        ("mim_u02000_r2_c2_d1", "canonical form, which is mim_u2000_r2_c2_d1"),
        ("res_hpo_w350_l+2000_s1", "canonical form, which is res_hpo_w350_l2000_s1"),
        ("photodiode_w1000_h01000", "canonical form, which is photodiode_w1000_h1000"),
    ] {
        let text = message(matrix::by_name(&kit, name).map(|cell| cell.cell_name()));
        assert!(text.contains(expected), "{name}: {text}");
    }
}

#[test]
fn refused_names_write_nothing() {
    let dir = scratch("passive_names");
    let out = dir.to_str().unwrap();
    for name in ["mim_u1995_r1_c1_d0", "res_hpo_w350_l505_s1", "photodiode_w995_h1000"] {
        let run = ferry(&["build", "--out", out, name]);
        assert!(!run.ok && run.stderr.contains("minimum"), "{name}: {}", run.stderr);
        assert!(views_of(&dir, name).is_empty(), "{name}");
    }
}

// ----------------------------------------------------------------------------
// SPICE
// ----------------------------------------------------------------------------

#[test]
fn spice_matches_committed_cases() {
    let cells: [Box<dyn Primitive>; 3] = [
        Box::new(MimArray::new(2000, 2, 2, true).unwrap()),
        Box::new(PolyResistor::new(350, 10_000, 4).unwrap()),
        Box::new(Photodiode::new(1000, 1000).unwrap()),
    ];
    for cell in &cells {
        let path = format!("tests/cases/{}.spice", cell.cell_name());
        let expected = std::fs::read_to_string(&path).unwrap();
        assert_eq!(spice(cell.as_ref()), expected, "{path}");
    }
}

#[test]
fn array_lists_active_units_and_shorted_dummies() {
    let ringed = spice(&MimArray::new(2000, 2, 2, true).unwrap());
    let lines = instances(&ringed);
    let active = lines.iter().filter(|l| l.contains(" TOP BOT ")).count();
    let dummies = lines.iter().filter(|l| l.contains(" BOT BOT ")).count();
    assert_eq!((active, dummies, lines.len()), (4, 12, 16), "{ringed}");
    assert!(lines.iter().all(|l| l.ends_with("sky130_fd_pr__cap_mim_m3_1 w=2 l=2")), "{ringed}");

    let plain = spice(&MimArray::new(2500, 4, 4, false).unwrap());
    let lines = instances(&plain);
    assert_eq!(lines.len(), 16);
    assert!(lines.iter().all(|l| l.contains(" TOP BOT ") && l.ends_with("w=2.5 l=2.5")), "{plain}");
}

#[test]
fn resistor_segments_form_one_chain() {
    let text = spice(&PolyResistor::new(690, 3000, 3).unwrap());
    assert_eq!(
        instances(&text),
        [
            "XR0 P n1 B sky130_fd_pr__res_high_po_0p69 l=3",
            "XR1 n1 n2 B sky130_fd_pr__res_high_po_0p69 l=3",
            "XR2 n2 N B sky130_fd_pr__res_high_po_0p69 l=3",
        ]
    );
    let single = spice(&PolyResistor::new(1410, 5000, 1).unwrap());
    assert_eq!(instances(&single), ["XR0 P N B sky130_fd_pr__res_high_po_1p41 l=5"]);
}

#[test]
fn photodiode_area_and_perimeter_by_hand() {
    // 2 x 3.5 um: area 7 um^2, perimeter 2 (2 + 3.5) = 11 um, anode first
    let text = spice(&Photodiode::new(2000, 3500).unwrap());
    assert_eq!(instances(&text), ["XD0 A K sky130_fd_pr__diode_pw2nd_05v5 area=7 perim=11"]);
}

// ----------------------------------------------------------------------------
// GDS
// ----------------------------------------------------------------------------

struct Drawn {
    boxes: Vec<(i16, i16, i32, i32, i32, i32)>,
    labels: Vec<GdsTextElem>,
}

impl Drawn {
    fn on(&self, layer: i16, datatype: i16) -> Vec<(i32, i32, i32, i32)> {
        self.boxes
            .iter()
            .filter(|b| (b.0, b.1) == (layer, datatype))
            .map(|b| (b.2, b.3, b.4, b.5))
            .collect()
    }

    fn label(&self, text: &str) -> &GdsTextElem {
        let found: Vec<_> = self.labels.iter().filter(|l| l.string == text).collect();
        assert_eq!(found.len(), 1, "one label {text}");
        found[0]
    }

    /// A label lies on a shape of its own layer's drawing.
    fn label_on(&self, text: &str, layer: i16) -> bool {
        let label = self.label(text);
        label.layer == layer
            && self.on(layer, 20).iter().any(|&(x0, y0, x1, y1)| {
                (x0..=x1).contains(&label.xy.x) && (y0..=y1).contains(&label.xy.y)
            })
    }
}

fn drawn(cell: &dyn Primitive, folder: &str) -> Drawn {
    let dir = scratch(folder);
    write_views(cell, &kit(), &dir).unwrap();
    let library = GdsLibrary::load(dir.join("gds").join(format!("{}.gds", cell.cell_name()))).unwrap();
    let mut boxes = Vec::new();
    let mut labels = Vec::new();
    for element in &library.structs[0].elems {
        match element {
            GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, .. }) => {
                assert!(xy.iter().all(|p| p.x % 5 == 0 && p.y % 5 == 0), "off grid: {xy:?}");
                let xs = xy.iter().map(|p| p.x);
                let ys = xy.iter().map(|p| p.y);
                let (x0, x1) = (xs.clone().min().unwrap(), xs.max().unwrap());
                let (y0, y1) = (ys.clone().min().unwrap(), ys.max().unwrap());
                boxes.push((*layer, *datatype, x0, y0, x1, y1));
            }
            GdsElement::GdsTextElem(text) => labels.push(text.clone()),
            _ => {}
        }
    }
    Drawn { boxes, labels }
}

fn size(rect: (i32, i32, i32, i32)) -> (i32, i32) {
    (rect.2 - rect.0, rect.3 - rect.1)
}

#[test]
fn array_plates_contacts_and_labels() {
    // capm 89/44, via3 70/44, met3 70/20, met4 71/20
    let cell = MimArray::new(2000, 2, 2, true).unwrap();
    let shapes = drawn(&cell, "mim_layers");
    let plates = shapes.on(89, 44);
    assert_eq!(plates.len(), 16);
    assert!(plates.iter().all(|&p| size(p) == (2000, 2000)));

    // 2 x 2 contacts on each active plate, one on each dummy and one beside it
    assert_eq!(shapes.on(70, 44).len(), 4 * 4 + 12 * 2);
    let sheet = shapes.on(70, 20);
    assert_eq!(sheet.len(), 1);
    let (x0, y0, x1, y1) = sheet[0];
    let lowest = plates.iter().map(|p| p.0.min(p.1)).min().unwrap();
    let highest = plates.iter().map(|p| p.2.max(p.3)).max().unwrap();
    assert_eq!((x0, y0, x1, y1), (lowest - 500, lowest - 500, highest + 500, highest + 500));
    assert_eq!(x1 - x0, 4 * 2000 + 3 * 840 + 2 * 500);

    assert!(shapes.label_on("TOP", 71) && shapes.label("TOP").texttype == 5);
    assert!(shapes.label_on("BOT", 70) && shapes.label("BOT").texttype == 5);
    let bot = shapes.label("BOT");
    let under_plate = plates.iter().any(|&(x0, y0, x1, y1)| {
        (x0..=x1).contains(&bot.xy.x) && (y0..=y1).contains(&bot.xy.y)
    });
    assert!(!under_plate, "BOT is labelled clear of every plate");
}

#[test]
fn resistor_bodies_slots_and_markers() {
    // poly 66/20, poly.res 66/13, licon 66/44, rpm 86/20, npc 95/20
    let cell = PolyResistor::new(350, 10_000, 4).unwrap();
    let shapes = drawn(&cell, "resistor_layers");
    let bodies = shapes.on(66, 13);
    assert_eq!(bodies.len(), 4);
    assert!(bodies.iter().all(|&b| size(b) == (350, 10_000)), "{bodies:?}");
    let strips = shapes.on(66, 20);
    assert_eq!(strips.len(), 4);
    for (strip, body) in strips.iter().zip(&bodies) {
        assert_eq!((strip.0, strip.2), (body.0, body.2));
        assert_eq!((body.1 - strip.1, strip.3 - body.3), (2080, 2080), "heads of 2.08 um");
    }
    let slots: Vec<_> = shapes.on(66, 44).into_iter().filter(|&s| size(s) == (190, 2000)).collect();
    assert_eq!(slots.len(), 8, "one slot in each head of a 0.35 um bin");
    let rpm = shapes.on(86, 20);
    assert_eq!(rpm.len(), 1);
    assert!(size(rpm[0]).0 >= 1270);
    assert_eq!(shapes.on(95, 20).len(), 1);
    for port in ["P", "N", "B"] {
        assert!(shapes.label_on(port, 68), "{port} on metal 1");
    }

    // a 1.41 um head holds two slots
    let wide = drawn(&PolyResistor::new(1410, 2000, 1).unwrap(), "resistor_wide");
    let slots = wide.on(66, 44).into_iter().filter(|&s| size(s) == (190, 2000)).count();
    assert_eq!(slots, 4);
}

#[test]
fn photodiode_outline_by_hand() {
    // 1 x 1 um of n+: nsdm 0.125 um past it on every side, then 0.3 um of
    // clearance and a 0.29 um tap under 0.125 um of psdm
    let cell = Photodiode::new(1000, 1000).unwrap();
    let outline = cell.layout().bbox().unwrap();
    let side = 1000 + 2 * 125 + 2 * (300 + 290 + 125);
    assert_eq!((outline.x0, outline.y0, outline.x1, outline.y1), (0, 0, side, side));

    // diff 65/20 under the diode marker 81/23 and nsdm 93/44
    let shapes = drawn(&cell, "photodiode_layers");
    let diffusion = shapes.on(65, 20);
    assert_eq!(diffusion.len(), 1);
    assert_eq!(size(diffusion[0]), (1000, 1000));
    assert_eq!(shapes.on(81, 23), diffusion);
    let (x0, y0, x1, y1) = diffusion[0];
    assert_eq!(shapes.on(93, 44), [(x0 - 125, y0 - 125, x1 + 125, y1 + 125)]);
    assert!(shapes.label_on("K", 68) && shapes.label_on("A", 68));
    let k = shapes.label("K");
    assert!((x0..=x1).contains(&k.xy.x) && (y0..=y1).contains(&k.xy.y), "K over the diffusion");
}

// ----------------------------------------------------------------------------
// LEF
// ----------------------------------------------------------------------------

#[test]
fn lef_pins_on_their_layers() {
    let cases: [(Box<dyn Primitive>, &[(&str, &[&str])]); 3] = [
        (Box::new(MimArray::new(2000, 2, 2, true).unwrap()), &[("TOP", &["met4"]), ("BOT", &["met3", "met4"])]),
        (Box::new(PolyResistor::new(350, 2000, 2).unwrap()), &[("P", &["met1"]), ("N", &["met1"]), ("B", &["met1"])]),
        (Box::new(Photodiode::new(2000, 2000).unwrap()), &[("K", &["met1"]), ("A", &["met1"])]),
    ];
    for (cell, pins) in cases {
        let dir = scratch(&format!("lef_{}", cell.cell_name()));
        write_views(cell.as_ref(), &kit(), &dir).unwrap();
        let library = LefLibrary::open(dir.join("lef").join(format!("{}.lef", cell.cell_name()))).unwrap();
        let lef_cell = &library.macros[0];
        let names: Vec<_> = lef_cell.pins.iter().map(|p| p.name.as_str()).collect();
        let wanted: Vec<_> = pins.iter().map(|(name, _)| *name).collect();
        assert_eq!(names, wanted);
        for (pin, (_, layers)) in lef_cell.pins.iter().zip(pins) {
            let mut found: Vec<_> = pin.ports[0].layers.iter().map(|l| l.layer_name.as_str()).collect();
            found.sort();
            assert_eq!(found, *layers, "{} of {}", pin.name, cell.cell_name());
        }
    }
}
