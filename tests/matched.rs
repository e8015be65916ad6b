// ----------------------------------------------------------------------------
// matched.rs : matched pair and mirror, limits and views
// ----------------------------------------------------------------------------

mod common;

use common::{kit, matched_cells};
use ferry_readout::kit::Layer;
use ferry_readout::matrix;
use ferry_readout::models::Flavour;
use ferry_readout::primitives::mirror::Mirror;
use ferry_readout::primitives::pair::{MatchedPair, Pattern};
use ferry_readout::{Error, Primitive};

fn spice(cell: &dyn Primitive) -> String {
    cell.circuit().to_spice(cell.kind(), &cell.description())
}

// ----------------------------------------------------------------------------
// Constructor limits
// ----------------------------------------------------------------------------

#[test]
fn pair_takes_fingers_in_steps_of_four() {
    let kit = kit();
    for fingers in [4, 8, 64] {
        assert!(MatchedPair::new(&kit, Flavour::Regular, 1000, 500, fingers, Pattern::Abba).is_ok(), "{fingers}");
    }
    for fingers in [0, 2, 6, 68] {
        let refused = MatchedPair::new(&kit, Flavour::Regular, 1000, 500, fingers, Pattern::Interdigitated);
        assert!(matches!(refused, Err(Error::Pattern(_))), "{fingers}");
    }
    assert!(MatchedPair::new(&kit, Flavour::Native, 1000, 950, 4, Pattern::Abba).is_err());
    assert!(MatchedPair::new(&kit, Flavour::Regular, 1002, 500, 4, Pattern::Abba).is_err());
}

#[test]
fn mirror_ratios_outputs_and_units() {
    let kit = kit();
    let mirror = |ratios: &[u32]| Mirror::new(&kit, Flavour::Regular, 1000, 1000, ratios);
    for ratios in [&[1][..], &[16], &[1, 2, 4, 8], &[16, 16, 16]] {
        assert!(mirror(ratios).is_ok(), "{ratios:?}");
    }
    // five outputs, a zero or too large a ratio, and 2 + 90 units
    for ratios in [&[][..], &[1, 1, 1, 1, 1], &[0], &[17], &[15, 15, 15]] {
        assert!(matches!(mirror(ratios), Err(Error::Pattern(_))), "{ratios:?}");
    }
    assert!(Mirror::new(&kit, Flavour::Regular, 1000, 145, &[2]).is_err());
}

#[test]
fn names_parse_back() {
    let kit = kit();
    for name in [
        "nfet_pair_abba_w1000_l500_nf4",
        "nfet_lvt_pair_inter_w420_l150_nf8",
        "nfet_nvt_pair_abba_w1000_l900_nf4",
        "nfet_mirror_w1000_l1000_r1x2",
        "nfet_lvt_mirror_w2000_l500_r1x2x4",
    ] {
        assert_eq!(matrix::by_name(&kit, name).unwrap().cell_name(), name);
    }
    for name in [
        "nfet_pair_abab_w1000_l500_nf4",
        "nfet_pair_abba_w1000_l500",
        "nfet_mirror_w1000_l1000_r2x2",
        "nfet_mirror_w1000_l1000_r1x",
        "pfet_mirror_w1000_l1000_r1x2",
    ] {
        assert!(matrix::by_name(&kit, name).is_err(), "{name}");
    }
    assert!(matches!(
        matrix::by_name(&kit, "nfet_mirror_w1000_l1000_r1x02"),
        Err(Error::NotCanonical { .. })
    ));
}

// ----------------------------------------------------------------------------
// SPICE
// ----------------------------------------------------------------------------

#[test]
fn pair_spice_follows_hand_calculation() {
    // Two units each: two drain strips of 0.29 x 1 um and two source strips
    // in halves. The dummy holds both outer strips and two halves.
    let cell = MatchedPair::new(&kit(), Flavour::Regular, 1000, 500, 4, Pattern::Abba).unwrap();
    let text = spice(&cell);
    assert!(text.contains(".subckt nfet_pair_abba_w1000_l500_nf4 D1 D2 G1 G2 S B\n"), "{text}");
    assert!(text.contains("XMA D1 G1 S B sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16"), "{text}");
    assert!(text.contains("XMB D2 G2 S B sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=4 "), "{text}");
    assert!(text.contains("XMDUM S S S B sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.29 pd=5.16 ps=2.58"), "{text}");
}

#[test]
fn mirror_spice_holds_the_ratio() {
    let kit = kit();
    let cell = Mirror::new(&kit, Flavour::Regular, 1000, 1000, &[4]).unwrap();
    let text = spice(&cell);
    assert!(text.contains(".subckt nfet_mirror_w1000_l1000_r1x4 IN OUT1 S B\n"), "{text}");
    assert!(text.contains("XMIN IN IN S B sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 "), "{text}");
    assert!(text.contains("XMOUT1 OUT1 IN S B sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 "), "{text}");

    // an odd ratio doubles the input, so the row stays a palindrome
    let cell = Mirror::new(&kit, Flavour::Regular, 1000, 1000, &[1, 2]).unwrap();
    let text = spice(&cell);
    assert!(text.contains(".subckt nfet_mirror_w1000_l1000_r1x1x2 IN OUT1 OUT2 S B\n"), "{text}");
    assert!(text.contains("XMIN IN IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 "), "{text}");
    assert!(text.contains("XMOUT1 OUT1 IN S B sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 "), "{text}");
    assert!(text.contains("XMOUT2 OUT2 IN S B sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 "), "{text}");
}

// ----------------------------------------------------------------------------
// Layout
// ----------------------------------------------------------------------------

/// Every poly finger that crosses the diffusion, as its centre from the
/// diffusion's lower-left corner with its net, from left to right.
fn drawn_gates(cell: &dyn Primitive) -> Vec<(f64, f64, String)> {
    let layout = cell.layout();
    let diffs: Vec<_> = layout.shapes_on(Layer::Diff).collect();
    assert_eq!(diffs.len(), 1, "{}: one diffusion", cell.cell_name());
    let diff = diffs[0].rect;
    let mut gates: Vec<(f64, f64, String)> = layout
        .shapes_on(Layer::Poly)
        .filter(|s| s.rect.y0 < diff.y0 && s.rect.y1 > diff.y1 && s.rect.x0 >= diff.x0 && s.rect.x1 <= diff.x1)
        .map(|s| {
            let x = (s.rect.x0 + s.rect.x1) as f64 / 2.0 - diff.x0 as f64;
            (x, diff.height() as f64 / 2.0, s.net.clone().unwrap_or_default())
        })
        .collect();
    gates.sort_by(|a, b| a.0.total_cmp(&b.0));
    gates
}

#[test]
fn sites_are_the_drawn_gates() {
    for cell in matched_cells() {
        let circuit = cell.circuit();
        let gate_of = |device: &str| {
            let (d, _) = circuit.mos().find(|(d, _)| d.name == device).unwrap();
            d.nets[1].clone()
        };
        let mut sites: Vec<(f64, f64, String)> = circuit.sites.iter().map(|s| (s.x, s.y, gate_of(&s.device))).collect();
        sites.sort_by(|a, b| a.0.total_cmp(&b.0));

        // the outermost fingers are the dummies, on the source
        let gates = drawn_gates(cell.as_ref());
        let name = cell.cell_name();
        assert_eq!(gates.len(), sites.len() + 2, "{name}");
        assert_eq!(gates[0].2, "S", "{name}");
        assert_eq!(gates[gates.len() - 1].2, "S", "{name}");
        assert_eq!(&gates[1..gates.len() - 1], &sites[..], "{name}");
    }
}

#[test]
fn ports_are_labelled_on_metal() {
    for cell in matched_cells() {
        let circuit = cell.circuit();
        let layout = cell.layout();
        let mut labels: Vec<String> = layout.labels.iter().map(|l| l.text.clone()).collect();
        labels.sort();
        let mut ports = circuit.ports.clone();
        ports.sort();
        assert_eq!(labels, ports, "{}: one label a port", cell.cell_name());
        for label in &layout.labels {
            let expected = if label.text == "B" { Layer::Met1 } else { Layer::Met2 };
            assert_eq!(label.layer, expected, "{} {}", cell.cell_name(), label.text);
        }
    }
}

#[test]
fn outline_follows_hand_calculation() {
    // ABBA pair of 1 x 0.5 um fingers: four units, eleven strips at a pitch
    // of 0.79 um, nsdm 0.125 um past each end of the diffusion. Three buses
    // below (D1, D2, S) and two above (G1, G2), each 0.32 um at a 0.52 um
    // pitch from 0.25 um below and 0.7 um above the diffusion; then the
    // 0.3 um clearance, 0.29 um of tap and 0.125 um of psdm on every side.
    let ring = 2 * (300 + 290 + 125);
    let pair = MatchedPair::new(&kit(), Flavour::Regular, 1000, 500, 4, Pattern::Abba).unwrap();
    let outline = pair.layout().bbox().unwrap();
    assert_eq!((outline.x0, outline.y0), (0, 0));
    assert_eq!(outline.x1, 125 + 10 * 790 + 290 + 125 + ring);
    assert_eq!(outline.y1, (250 + 320 + 2 * 520) + 1000 + (700 + 520 + 320) + ring);

    // 1:2 mirror of 1 x 1 um fingers: three units, nine strips at 1.29 um,
    // the metal-2 tie of IN 0.4 um left of the diffusion, one bus above
    let mirror = Mirror::new(&kit(), Flavour::Regular, 1000, 1000, &[2]).unwrap();
    let outline = mirror.layout().bbox().unwrap();
    assert_eq!(outline.x1, 400 + 8 * 1290 + 290 + 125 + ring);
    assert_eq!(outline.y1, (250 + 320 + 2 * 520) + 1000 + (700 + 320) + ring);
}
