// ----------------------------------------------------------------------------
// noise_model.rs : the analytic noise model, its inputs and its bound
// ----------------------------------------------------------------------------

mod common;

use std::f64::consts::PI;
use std::fs;
use std::path::Path;

use common::{kit, scratch, tables};
use ferry_readout::noise_model::{
    self, parse_figures, probes, through, Comparison, Complex, Figures, Job, Outcome, DENSITIES, TOLERANCE,
};
use ferry_readout::readout;
use ferry_readout::sizing::{self, chosen, NOISE_BAND};

// ----------------------------------------------------------------------------
// Cases
// ----------------------------------------------------------------------------

/// A run's figures kept in tests/cases/noise_model.
fn case(name: &str) -> String {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/noise_model").join(format!("{name}.txt"));
    fs::read_to_string(&path).unwrap_or_else(|err| panic!("{}: {err}", path.display()))
}

fn job(variant: &'static str) -> Job {
    Job { variant, corner: "tt_27" }
}

fn outcome_of(variant: &'static str, text: &str, tables: &Path) -> Result<Outcome, ferry_readout::Error> {
    let figures = parse_figures(text, variant)?;
    Outcome::from_figures(job(variant), &figures, tables, &chosen())
}

/// The case with the line of figure `name` passed through `edit`; None
/// drops the line.
fn edited(text: &str, name: &str, edit: Option<&str>) -> String {
    let prefix = format!("{name} = ");
    let mut found = false;
    let lines: Vec<String> = text
        .lines()
        .filter_map(|line| {
            if line.starts_with(&prefix) {
                found = true;
                edit.map(|e| e.to_string())
            } else {
                Some(line.to_string())
            }
        })
        .collect();
    assert!(found, "the case has no figure {name}");
    lines.join("\n") + "\n"
}

// ----------------------------------------------------------------------------
// The committed runs
// ----------------------------------------------------------------------------

#[test]
fn both_variants_meet_the_bound_on_their_kept_runs() {
    for variant in noise_model::VARIANTS {
        let outcome = outcome_of(variant, &case(&format!("{variant}_tt_27")), tables()).unwrap();
        assert_eq!(outcome.comparisons.len(), 1 + DENSITIES.len());
        for c in &outcome.comparisons {
            assert!(c.passes(), "{variant}: {} model {} against {}", c.figure, c.model, c.spice);
        }
        assert!(outcome.misses().is_empty(), "{variant}: {:?}", outcome.misses());
    }
}

/// Each term that carries at least 1 % of the .noise power, against the
/// .noise contributions of the same devices. The CS switch is the widest,
/// at +12 % and +13 %, since the kit's channel noise at zero drain bias lies
/// under 4kT gds.
#[test]
fn terms_follow_the_devices_of_noise() {
    for variant in noise_model::VARIANTS {
        let outcome = outcome_of(variant, &case(&format!("{variant}_tt_27")), tables()).unwrap();
        let spice_total = outcome.simulated.total.powi(2);
        let model = outcome.model.integrated();
        let mut compared = 0;
        for ((name, ours), (_, theirs)) in model.named().iter().zip(outcome.simulated.terms.named()) {
            if theirs < 0.01 * spice_total {
                continue;
            }
            compared += 1;
            let ratio = (ours / theirs).sqrt();
            assert!((ratio - 1.0).abs() <= 0.15, "{variant}: {name} at {ratio:.3} of .noise");
        }
        assert_eq!(compared, if variant == "column" { 7 } else { 6 }, "{variant}");
    }
}

/// The integrated figure is the sum of the terms, and the printed report
/// names every figure.
#[test]
fn report_lists_every_figure_and_no_miss() {
    let outcomes: Vec<Outcome> = noise_model::VARIANTS
        .iter()
        .map(|variant| outcome_of(variant, &case(&format!("{variant}_tt_27")), tables()).unwrap())
        .collect();
    let (text, misses) = noise_model::report(&outcomes);
    assert!(misses.is_empty(), "{misses:?}");
    for figure in ["integrated noise", "density at 1 kHz", "density at 100 kHz", "density at 1 MHz", "sf_thermal", "mirror"] {
        assert_eq!(text.matches(figure).count(), 2, "{figure}\n{text}");
    }
    assert!(text.ends_with("noise model: all 8 gated figures within 25 % of .noise\n"), "{text}");
}

// ----------------------------------------------------------------------------
// The bound
// ----------------------------------------------------------------------------

fn comparison(model: f64, spice: f64) -> Comparison {
    Comparison { figure: "density at 1 MHz".to_string(), unit: "nV/rtHz", model, spice }
}

#[test]
fn a_ratio_just_past_the_bound_fails_on_each_side() {
    assert!(comparison(1.2499, 1.0).passes());
    assert!(comparison(0.7501, 1.0).passes());
    assert!(!comparison(1.2501, 1.0).passes());
    assert!(!comparison(0.7499, 1.0).passes());
    assert_eq!(TOLERANCE, 0.25);
}

#[test]
fn a_figure_that_is_not_a_positive_number_fails() {
    for (model, spice) in [(f64::NAN, 1.0), (1.0, f64::NAN), (0.0, 0.0), (-1.0, -1.0), (1.0, 0.0), (f64::INFINITY, 1.0)] {
        assert!(!comparison(model, spice).passes(), "{model} against {spice}");
    }
}

/// A miss gates at tt_27 only, in whichever order the runs come.
#[test]
fn only_the_gated_corner_fails_the_comparison() {
    let good = outcome_of("column", &case("column_tt_27"), tables()).unwrap();
    let mut missed = good.clone();
    missed.comparisons[2].model = missed.comparisons[2].spice * 1.3;
    let mut printed = missed.clone();
    printed.job.corner = "ss_85";

    assert_eq!(missed.misses().len(), 1);
    assert!(missed.misses()[0].contains("differs from .noise by +30.0 %"), "{:?}", missed.misses());
    assert!(printed.misses().is_empty());
    for order in [vec![good.clone(), missed.clone()], vec![missed.clone(), good.clone()]] {
        let (text, misses) = noise_model::report(&order);
        assert_eq!(misses.len(), 1);
        assert!(text.ends_with("noise model: 1 of 8 gated figures differ from .noise by more than 25 %\n"), "{text}");
    }
    for order in [vec![good.clone(), printed.clone()], vec![printed, good]] {
        assert!(noise_model::report(&order).1.is_empty());
    }
    assert_eq!(noise_model::report(&[]).1.len(), 1, "no gated figure is no pass");
}

// ----------------------------------------------------------------------------
// Inputs that must fail
// ----------------------------------------------------------------------------

fn message(result: Result<Outcome, ferry_readout::Error>) -> String {
    result.expect_err("a broken input must fail").to_string()
}

#[test]
fn a_density_missing_from_noise_fails() {
    for (name, _, _, _) in DENSITIES {
        let text = edited(&case("column_tt_27"), name, None);
        assert!(message(outcome_of("column", &text, tables())).contains(&format!("no figure {name}")), "{name}");
    }
    let text = edited(&case("column_tt_27"), "noise_total", None);
    assert!(message(outcome_of("column", &text, tables())).contains("no figure noise_total"));
}

#[test]
fn a_density_read_at_another_frequency_fails() {
    let text = edited(&case("column_tt_27"), "noise_100k_hz", Some("noise_100k_hz = 112201.8"));
    assert!(message(outcome_of("column", &text, tables())).contains("lies at 112201.8 Hz"));
}

#[test]
fn a_garbled_operating_point_line_fails() {
    let text = case("column_tt_27");
    for (line, words) in [
        ("op_sf_gm = 0.00015785x", "not a number"),
        ("op_sf_gm 0.00015785", "not name = number"),
        ("op_sf_gm = ", "not a number"),
        ("op_sf_gm = nan", "not a finite number"),
        ("op sf gm = 0.00015785", "figure's name"),
        ("op_sf_gm = $&op_sf_gm", "not a number"),
    ] {
        let broken = edited(&text, "op_sf_gm", Some(line));
        assert!(message(outcome_of("column", &broken, tables())).contains(words), "{line}");
    }
    let dropped = edited(&text, "op_sf_gm", None);
    assert!(message(outcome_of("column", &dropped, tables())).contains("no figure op_sf_gm"));
}

#[test]
fn a_file_cut_short_or_given_a_name_twice_fails() {
    let text = case("column_tt_27");
    let cut = text.replace("\nend\n", "\n");
    assert!(message(outcome_of("column", &cut, tables())).contains("before its end line"));
    let twice = text.replace("\nend\n", "\nop_sf_gm = 1e-4\nend\n");
    assert!(message(outcome_of("column", &twice, tables())).contains("op_sf_gm is given twice"));
    let after = text.clone() + "op_sf_gm = 1e-4\n";
    assert!(message(outcome_of("column", &after, tables())).contains("follows the end line"));
    assert!(parse_figures("", "empty").is_err());
}

#[test]
fn m7_in_the_variant_without_it_fails() {
    let text = case("column_tt_27");
    assert!(message(outcome_of("column_nom7", &text, tables())).contains("holds M7"));
    assert!(message(outcome_of("column", &case("column_nom7_tt_27"), tables())).contains("no figure op_m7_id"));
}

#[test]
fn a_missing_table_fails() {
    let folder = scratch("noise_model_missing_table");
    for entry in fs::read_dir(tables()).unwrap() {
        let path = entry.unwrap().path();
        let name = path.file_name().unwrap().to_str().unwrap().to_string();
        if name != "nfet_01v8_lvt_tt_27.tsv" {
            fs::copy(&path, folder.join(&name)).unwrap();
        }
    }
    assert!(message(outcome_of("column", &case("column_tt_27"), &folder)).contains("nfet_01v8_lvt_tt_27"));
}

// ----------------------------------------------------------------------------
// Hand check of the integrator
// ----------------------------------------------------------------------------

/// A white current of density S into R parallel with C, integrated over
/// the band, against S R^2 fp (atan(f2/fp) - atan(f1/fp)) with
/// fp = 1/(2 pi R C). The two poles sit near each edge of the band, so a
/// wrong edge moves one case by more than the bound, as a factor of 2 or a
/// missing square moves both.
#[test]
fn integrator_meets_the_closed_form_of_an_rc() {
    let s = 4e-24;
    let r = 100e3;
    let (f1, f2) = NOISE_BAND;
    for fp in [3e3, 30e6] {
        let c = 1.0 / (2.0 * PI * r * fp);
        let z = |f: f64| Complex::new(1.0 / r, 2.0 * PI * f * c).inverse();
        let numeric = sizing::integrate(|f| through(s, z(f)));
        let closed = s * r * r * fp * ((f2 / fp).atan() - (f1 / fp).atan());
        assert!((numeric / closed - 1.0).abs() <= 0.02, "fp {fp}: {numeric} against {closed}");
    }
    assert_eq!(NOISE_BAND, (1e3, 100e6));
}

// ----------------------------------------------------------------------------
// Deck
// ----------------------------------------------------------------------------

#[test]
fn probes_follow_the_netlists() {
    let kit = kit();
    let cells = readout::schematics(&kit, &chosen()).unwrap();
    let with = probes(&cells, "column").unwrap();
    let without = probes(&cells, "column_nom7").unwrap();
    let names = |p: &noise_model::Probes| p.mos.iter().map(|(n, _)| n.clone()).collect::<Vec<_>>();
    assert!(names(&with).contains(&"m7".to_string()));
    assert!(!names(&without).contains(&"m7".to_string()));
    assert!(with.mos.contains(&("sf".to_string(), "m.xdut.xp0.xsf.msky130_fd_pr__nfet_01v8_lvt".to_string())));
    assert!(with.mos.contains(&("m6".to_string(), "m.xdut.xl.xm6.msky130_fd_pr__nfet_01v8".to_string())));
    assert_eq!(with.filter_resistors.len(), 10);
    assert_eq!(with.filter_capacitors.len(), 4);
    assert_eq!(with.cs_capacitors.len(), 4);
    assert!(probes(&cells, "pixel").is_err());
}

#[test]
fn deck_names_the_corner_and_every_probe() {
    let kit = kit();
    let cells = readout::schematics(&kit, &chosen()).unwrap();
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let spice = scratch("noise_model_deck");
    readout::write_schematics(&kit, &chosen(), &spice).unwrap();
    let probes = probes(&cells, "column").unwrap();
    let deck = noise_model::deck(&kit, &Job { variant: "column", corner: "ss_85" }, &probes, &spice.join("spice"), root).unwrap();
    assert!(deck.contains(" ss\n.temp 85\n"), "{deck}");
    assert!(deck.contains("echo \"op_m7_gm = $&op_m7_gm\" >> $figures"));
    assert!(deck.contains("noise_100k = density[40]"));
    let missing = noise_model::deck(&kit, &Job { variant: "column", corner: "ss_85" }, &probes, &root.join("nowhere"), root);
    assert!(missing.unwrap_err().to_string().contains("ferry build writes it"));
}

/// Figures survive a second reading unchanged.
#[test]
fn figures_read_back() {
    let figures: Figures = parse_figures(&case("column_tt_27"), "case").unwrap();
    assert_eq!(figures.get("op_cload").unwrap(), 4e-12);
    assert!(figures.get("op_nothing").unwrap_err().to_string().contains("case: no figure op_nothing"));
}
