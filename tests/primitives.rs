// ----------------------------------------------------------------------------
// primitives.rs : constructor limits and views of the primitives
// ----------------------------------------------------------------------------

mod common;

use std::path::Path;

use common::{ferry, kit, scratch};
use ferry_readout::models::Flavour;
use ferry_readout::primitives::finger::FingerDevice;
use ferry_readout::kit::Kit;
use ferry_readout::primitives::ring::GuardRing;
use ferry_readout::{lef, matrix, write_views, Error, Primitive};
use gds21::{GdsBoundary, GdsElement, GdsLibrary};
use lef21::{LefGeometry, LefLibrary, LefShape};

fn device(flavour: Flavour, width: i64, length: i64, fingers: u32) -> Result<FingerDevice, Error> {
    FingerDevice::new(&kit(), flavour, width, length, fingers)
}

fn message(result: Result<impl std::fmt::Debug, Error>) -> String {
    result.expect_err("construction must fail").to_string()
}

// ----------------------------------------------------------------------------
// Constructor limits
// ----------------------------------------------------------------------------

#[test]
fn grid_step_is_enforced() {
    for flavour in [Flavour::Regular, Flavour::LowVt] {
        assert!(device(flavour, 425, 150, 1).is_ok());
        let text = message(device(flavour, 421, 150, 1));
        assert!(text.contains("finger width") && text.contains("5 nm"), "{text}");
        let text = message(device(flavour, 425, 152, 1));
        assert!(text.contains("length") && text.contains("grid"), "{text}");
    }
}

#[test]
fn minimum_width_and_length() {
    for flavour in [Flavour::Regular, Flavour::LowVt] {
        assert!(device(flavour, 420, 150, 1).is_ok());
        let text = message(device(flavour, 415, 150, 1));
        assert!(text.contains("finger width") && text.contains("minimum of 420 nm"), "{text}");
        let text = message(device(flavour, 420, 145, 1));
        assert!(text.contains("length") && text.contains("minimum of 150 nm"), "{text}");
    }
}

#[test]
fn model_bin_edges() {
    for flavour in [Flavour::Regular, Flavour::LowVt] {
        assert!(device(flavour, 1000, 20_200, 1).is_ok());
        let text = message(device(flavour, 1000, 20_205, 1));
        assert!(text.contains("outside the bins") && text.contains("20200 nm"), "{text}");
        assert!(device(flavour, 1_010_000, 500, 1).is_ok());
        let text = message(device(flavour, 1_010_005, 500, 1));
        assert!(text.contains("outside the bins") && text.contains("1010000 nm"), "{text}");
    }
}

#[test]
fn finger_count_limits() {
    assert!(device(Flavour::Regular, 420, 150, 64).is_ok());
    assert!(message(device(Flavour::Regular, 420, 150, 65)).contains("1 to 64"));
    assert!(message(device(Flavour::Regular, 420, 150, 0)).contains("1 to 64"));
}

#[test]
fn native_lengths_are_its_bins() {
    assert!(device(Flavour::Native, 420, 500, 1).is_ok());
    assert!(device(Flavour::Native, 1000, 900, 2).is_ok());
    let short = message(device(Flavour::Native, 1000, 495, 1));
    assert!(short.contains("sky130_fd_pr__nfet_03v3_nvt") && short.contains("495"), "{short}");
    let long = message(device(Flavour::Native, 1000, 905, 1));
    assert!(long.contains("sky130_fd_pr__nfet_03v3_nvt") && long.contains("905"), "{long}");
    assert!(message(device(Flavour::Native, 415, 500, 1)).contains("415"));
}

#[test]
fn guard_ring_limits() {
    assert!(GuardRing::new(630, 630, 290).is_ok());
    assert!(message(GuardRing::new(625, 630, 290)).contains("inner width of 625 nm"));
    assert!(message(GuardRing::new(630, 625, 290)).contains("inner height of 625 nm"));
    assert!(message(GuardRing::new(630, 630, 285)).contains("ring width of 285 nm"));
    assert!(message(GuardRing::new(631, 630, 290)).contains("grid"));
}

#[test]
fn wrong_kit_name_fails_clearly() {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let text = Kit::open(Path::new(&root), "nokit").unwrap_err().to_string();
    assert!(text.contains("kit nokit not found"), "{text}");
}

// ----------------------------------------------------------------------------
// SPICE
// ----------------------------------------------------------------------------

#[test]
fn spice_matches_committed_case() {
    let cell = device(Flavour::LowVt, 1000, 500, 2).unwrap();
    assert_eq!(cell.cell_name(), "nfet_lvt_w1000_l500_nf2");
    let expected = std::fs::read_to_string("tests/cases/nfet_lvt_w1000_l500_nf2.spice").unwrap();
    assert_eq!(cell.circuit().to_spice(cell.kind(), &cell.description()), expected);
}

#[test]
fn junctions_follow_hand_calculation() {
    // Two fingers of 1 um: one drain strip and two source strips, each
    // 0.29 um wide, perimeters counting the gate edges.
    let cell = device(Flavour::Regular, 1000, 500, 2).unwrap();
    let spice = cell.circuit().to_spice(cell.kind(), &cell.description());
    assert!(spice.contains("ad=0.29 as=0.58 pd=2.58 ps=5.16"), "{spice}");

    // Three fingers: drains and sources swap ends, two strips each.
    let cell = device(Flavour::Regular, 1000, 500, 3).unwrap();
    let spice = cell.circuit().to_spice(cell.kind(), &cell.description());
    assert!(spice.contains("ad=0.58 as=0.58 pd=5.16 ps=5.16"), "{spice}");
}

#[test]
fn outline_follows_hand_calculation() {
    // Smallest regular device: diffusion 0.29 + 0.15 + 0.29 um wide, gate pad
    // 0.43 um to its left, nsdm 0.125 um to its right; source bus 0.52 um
    // below and drain bus top 0.85 um above the 0.42 um finger; then 0.3 um
    // clearance and 0.29 um of tap under 0.125 um of psdm on every side.
    let cell = device(Flavour::Regular, 420, 150, 1).unwrap();
    let outline = cell.layout().bbox().unwrap();
    let ring = 2 * (300 + 290 + 125);
    assert_eq!((outline.x0, outline.y0), (0, 0));
    assert_eq!(outline.x1, 430 + 730 + 125 + ring);
    assert_eq!(outline.y1, 520 + 420 + 850 + ring);
}

#[test]
fn cell_names_round_trip() {
    let kit = kit();
    for cell in matrix::cells(&kit).unwrap() {
        let again = matrix::by_name(&kit, &cell.cell_name()).unwrap();
        assert_eq!(again.cell_name(), cell.cell_name());
    }
    assert!(matches!(matrix::by_name(&kit, "nfet_w420_l150"), Err(Error::UnknownCell(_))));
    assert!(matches!(matrix::by_name(&kit, "pfet_w420_l150_nf1"), Err(Error::UnknownCell(_))));
}

#[test]
fn matrix_and_readout_cells_are_the_signoff_list() {
    // the [library] cells of signoff/readout.toml, one quoted name a line
    let config = std::fs::read_to_string("signoff/readout.toml").unwrap();
    let start = config.find("cells      = [").expect("a cells list");
    let end = config[start..].find(']').unwrap() + start;
    let listed: Vec<&str> = config[start..end]
        .lines()
        .skip(1)
        .map(|line| line.trim().trim_end_matches(',').trim_matches('"'))
        .filter(|name| !name.is_empty())
        .collect();
    let mut cells: Vec<String> = matrix::cells(&kit()).unwrap().iter().map(|c| c.cell_name()).collect();
    cells.extend(ferry_readout::readout::CELLS.iter().map(|name| name.to_string()));
    assert_eq!(listed, cells);
}

// ----------------------------------------------------------------------------
// GDS
// ----------------------------------------------------------------------------

fn boundaries(library: &GdsLibrary) -> Vec<&GdsBoundary> {
    library.structs[0]
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) => Some(b),
            _ => None,
        })
        .collect()
}

fn span(b: &GdsBoundary) -> (i32, i32, i32, i32) {
    let xs = b.xy.iter().map(|p| p.x);
    let ys = b.xy.iter().map(|p| p.y);
    (xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
}

fn read_gds(cell: &dyn Primitive, folder: &str) -> GdsLibrary {
    let dir = scratch(folder);
    write_views(cell, &kit(), &dir).unwrap();
    GdsLibrary::load(dir.join("gds").join(format!("{}.gds", cell.cell_name()))).unwrap()
}

#[test]
fn gds_layers_labels_and_grid() {
    let regular = device(Flavour::Regular, 1000, 500, 2).unwrap();
    let lvt = device(Flavour::LowVt, 1000, 500, 2).unwrap();
    for (cell, has_lvtn) in [(&regular, false), (&lvt, true)] {
        let library = read_gds(cell, &format!("gds_{}", cell.cell_name()));
        let shapes = boundaries(&library);
        let on = |layer: i16, datatype: i16| shapes.iter().filter(|b| b.layer == layer && b.datatype == datatype).count();
        assert_eq!(on(65, 20), 1, "one diffusion");
        assert_eq!(on(66, 20), 3, "two fingers and a gate bar");
        assert!(on(65, 44) >= 4 && on(94, 20) >= 4, "tap ring under psdm");
        assert!(on(93, 44) >= 1 && on(95, 20) == 1);
        assert_eq!(on(125, 44) > 0, has_lvtn);

        for shape in &shapes {
            assert!(shape.xy.iter().all(|p| p.x % 5 == 0 && p.y % 5 == 0), "off grid: {shape:?}");
        }

        let labels: Vec<_> = library.structs[0]
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t) => Some(t),
                _ => None,
            })
            .collect();
        let mut texts: Vec<_> = labels.iter().map(|t| t.string.as_str()).collect();
        texts.sort();
        assert_eq!(texts, ["B", "D", "G", "S"]);
        for label in labels {
            assert_eq!((label.layer, label.texttype), (68, 5));
            let on_metal = shapes.iter().filter(|b| (b.layer, b.datatype) == (68, 20)).any(|b| {
                let (x0, y0, x1, y1) = span(b);
                (x0..=x1).contains(&label.xy.x) && (y0..=y1).contains(&label.xy.y)
            });
            assert!(on_metal, "label {} is not on metal 1", label.string);
        }
    }
}

#[test]
fn native_layers_enclose_the_diffusion() {
    // lvtn 125/44, hvi 75/20, hvntm 125/20 and areaid.lvNative 81/60, with
    // their enclosures of the diffusion (65/20)
    let cell = device(Flavour::Native, 1000, 900, 2).unwrap();
    let library = read_gds(&cell, "native_layers");
    let shapes = boundaries(&library);
    let only = |layer: i16, datatype: i16| {
        let found: Vec<_> = shapes.iter().filter(|b| (b.layer, b.datatype) == (layer, datatype)).collect();
        assert_eq!(found.len(), 1, "one shape on {layer}/{datatype}");
        span(found[0])
    };
    let (x0, y0, x1, y1) = only(65, 20);
    for (layer, datatype, enclosure) in [(125, 44, 180), (75, 20, 185), (125, 20, 185), (81, 60, 100)] {
        assert_eq!(only(layer, datatype), (x0 - enclosure, y0 - enclosure, x1 + enclosure, y1 + enclosure));
    }
    let regular = read_gds(&device(Flavour::Regular, 1000, 500, 2).unwrap(), "regular_layers");
    let marked = boundaries(&regular).iter().any(|b| [(75, 20), (125, 20), (81, 60)].contains(&(b.layer, b.datatype)));
    assert!(!marked, "no thick oxide or native marker on nfet_01v8");
}

#[test]
fn finger_width_moves_spice_and_diffusion() {
    let narrow = device(Flavour::Regular, 1000, 500, 2).unwrap();
    let wide = device(Flavour::Regular, 1500, 500, 2).unwrap();
    let spice = |cell: &FingerDevice| cell.circuit().to_spice(cell.kind(), &cell.description());
    assert!(spice(&narrow).contains(" w=2 "));
    assert!(spice(&wide).contains(" w=3 "));

    let diffusion_height = |cell: &FingerDevice, folder: &str| {
        let library = read_gds(cell, folder);
        let diff: Vec<_> = boundaries(&library).into_iter().filter(|b| (b.layer, b.datatype) == (65, 20)).collect();
        let (_, y0, _, y1) = span(diff[0]);
        y1 - y0
    };
    assert_eq!(diffusion_height(&narrow, "narrow"), 1000);
    assert_eq!(diffusion_height(&wide, "wide"), 1500);
}

// ----------------------------------------------------------------------------
// LEF
// ----------------------------------------------------------------------------

#[test]
fn lef_reads_back_with_size_and_pins() {
    let cell = device(Flavour::LowVt, 2000, 500, 8).unwrap();
    let dir = scratch("lef");
    write_views(&cell, &kit(), &dir).unwrap();
    let library = LefLibrary::open(dir.join("lef").join(format!("{}.lef", cell.cell_name()))).unwrap();
    let lef_cell = &library.macros[0];
    assert_eq!(lef_cell.name, cell.cell_name());

    let outline = cell.layout().bbox().unwrap();
    let (width, height) = lef_cell.size.clone().unwrap();
    assert_eq!(width.to_string(), format!("{:.3}", outline.x1 as f64 / 1000.0));
    assert_eq!(height.to_string(), format!("{:.3}", outline.y1 as f64 / 1000.0));

    let pins: Vec<_> = lef_cell.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(pins, ["D", "G", "S", "B"]);
    for pin in &lef_cell.pins {
        let layers = &pin.ports[0].layers;
        assert!(layers.iter().all(|l| l.layer_name == "met1"));
        let rects = layers.iter().flat_map(|l| &l.geometries).filter(|g| matches!(g, LefGeometry::Shape(LefShape::Rect(..))));
        assert!(rects.count() > 0, "pin {} has no rectangle", pin.name);
    }
}

#[test]
fn lef_refuses_a_port_without_label() {
    let cell = GuardRing::new(1000, 1000, 290).unwrap();
    let text = lef::abstract_of(&cell.layout(), &["B".to_string(), "X".to_string()])
        .unwrap_err()
        .to_string();
    assert!(text.contains("port X has no label"), "{text}");
}

// ----------------------------------------------------------------------------
// Command line
// ----------------------------------------------------------------------------

#[test]
fn build_names_a_bad_cell() {
    let dir = scratch("cli");
    let out = dir.to_str().unwrap();
    let run = ferry(&["build", "--out", out, "nfet_lvt_w1000_l500_nf2"]);
    assert!(run.ok, "{}", run.stderr);
    assert!(dir.join("gds/nfet_lvt_w1000_l500_nf2.gds").is_file());

    let run = ferry(&["build", "--out", out, "nfet_w400_l500"]);
    assert!(!run.ok && run.stderr.contains("unknown cell nfet_w400_l500"), "{}", run.stderr);
    let run = ferry(&["build", "--out", out, "nfet_w1002_l500_nf2"]);
    let text = run.stderr;
    assert!(!run.ok && text.contains("nfet_w1002_l500_nf2") && text.contains("off the 5 nm"), "{text}");
}

#[test]
fn build_writes_the_whole_matrix() {
    let dir = scratch("matrix");
    let run = ferry(&["build", "--out", dir.to_str().unwrap()]);
    assert!(run.ok, "{}", run.stderr);
    for cell in matrix::cells(&kit()).unwrap() {
        for (folder, ending) in [("gds", "gds"), ("spice", "spice"), ("lef", "lef")] {
            let path = dir.join(folder).join(format!("{}.{ending}", cell.cell_name()));
            assert!(path.is_file(), "missing {}", path.display());
        }
    }
}
