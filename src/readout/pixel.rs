// ----------------------------------------------------------------------------
// pixel.rs : four-transistor pixel from the column sizing
// ----------------------------------------------------------------------------

use super::{finger, nm, Schematic, FD_DARK_V};
use crate::circuit::{Circuit, Element};
use crate::geometry::GRID;
use crate::kit::Kit;
use crate::models::Flavour;
use crate::primitives::photodiode::Photodiode;
use crate::primitives::Primitive;
use crate::sizing::{junction_capacitance, ColumnSizing};
use crate::Error;

/// Smallest and largest side of the added FD diffusion, in nm: a drain
/// strip's width, and a side that still fits a 5 um pixel.
pub const MIN_SIDE: i64 = 290;
pub const MAX_SIDE: i64 = 3_000;

/// Ports of the pixel, as the architecture's section 1.1 lists them.
pub const PORTS: [&str; 7] = ["VDD", "VRST", "TX", "RST", "RS", "COL", "VSS"];

/// The pixel: photodiode, TX, native RST, the SF and low-Vt RS. The added FD
/// capacitance is a square of n+ diffusion joined to TX's drain strip on
/// the FD, counted in that drain's area and perimeter, so the FD has no
/// junction but those of its devices. Inner nets fd, pd and source.
pub fn schematic(kit: &Kit, sizing: &ColumnSizing) -> Result<Schematic, Error> {
    let (pd_w, pd_h) = sizing.photodiode_um;
    let photodiode = Photodiode::new(nm(pd_w), nm(pd_h))?;
    let tx = finger(kit, Flavour::Regular, sizing.tx, "TX")?;
    let rst = finger(kit, Flavour::Native, sizing.rst, "RST")?;
    let sf = finger(kit, sizing.sf_flavour, sizing.sf, "SF")?;
    let rs = finger(kit, Flavour::LowVt, sizing.rs, "RS")?;

    let mut circuit = Circuit::new("pixel", &PORTS);
    circuit.place("PD", &photodiode.circuit(), &[("K", "pd"), ("A", "VSS")])?;
    circuit.place("TX", &tx.circuit(), &[("D", "fd"), ("G", "TX"), ("S", "pd"), ("B", "VSS")])?;
    circuit.place("RST", &rst.circuit(), &[("D", "fd"), ("G", "RST"), ("S", "VRST"), ("B", "VSS")])?;
    circuit.place("SF", &sf.circuit(), &[("D", "VDD"), ("G", "fd"), ("S", "source"), ("B", "VSS")])?;
    circuit.place("RS", &rs.circuit(), &[("D", "source"), ("G", "RS"), ("S", "COL"), ("B", "VSS")])?;
    if let Some(side) = fd_diffusion_side(sizing.cfd_add)? {
        let (area, perimeter) = diffusion_junction(side);
        for device in circuit.devices.iter_mut().filter(|d| d.name == "TX") {
            if let Element::Mos(mos) = &mut device.element {
                mos.drain_area += area;
                mos.drain_perimeter += perimeter;
            }
        }
    }

    let description = format!(
        "pixel: photodiode {pd_w} x {pd_h} um, TX {}, RST {}, SF {}, RS {}, added FD capacitance {:.2} fF",
        size_text(sizing.tx),
        size_text(sizing.rst),
        size_text(sizing.sf),
        size_text(sizing.rs),
        sizing.cfd_add * 1e15
    );
    Ok(Schematic { circuit, kind: "readout pixel", description })
}

fn size_text(device: crate::sizing::Device) -> String {
    format!("{} x {} / {} um", device.fingers, device.finger_um, device.l)
}

/// Junction area (um^2) and perimeter (um) that a square of n+ diffusion of
/// `side` nm adds to the drain it is joined to: its area, and three of its
/// sides, the fourth lying on the drain strip.
pub fn diffusion_junction(side: i64) -> (f64, f64) {
    let s = side as f64 / 1000.0;
    (s * s, 3.0 * s)
}

/// Side in nm of the square of n+ diffusion whose junction gives `cfd_add`
/// at the FD's dark level, on the manufacturing grid; none for no added
/// capacitance. A capacitance outside the sides of MIN_SIDE to MAX_SIDE is
/// refused.
pub fn fd_diffusion_side(cfd_add: f64) -> Result<Option<i64>, Error> {
    if !cfd_add.is_finite() || cfd_add < 0.0 {
        return Err(Error::Pattern(format!("added FD capacitance of {cfd_add:e} F is not a capacitance")));
    }
    if cfd_add == 0.0 {
        return Ok(None);
    }
    let capacitance = |side: i64| {
        let (area, perimeter) = diffusion_junction(side);
        junction_capacitance(area, perimeter, FD_DARK_V)
    };
    if capacitance(MIN_SIDE) > cfd_add * 1.005 {
        return Err(Error::Pattern(format!(
            "added FD capacitance of {:.3} fF is below the {:.3} fF of the smallest diffusion, {MIN_SIDE} nm square",
            cfd_add * 1e15,
            capacitance(MIN_SIDE) * 1e15
        )));
    }
    if capacitance(MAX_SIDE) < cfd_add {
        return Err(Error::Pattern(format!(
            "added FD capacitance of {:.3} fF is above the {:.3} fF of the largest diffusion, {MAX_SIDE} nm square",
            cfd_add * 1e15,
            capacitance(MAX_SIDE) * 1e15
        )));
    }
    // the grid step whose capacitance lies nearest
    let mut side = MIN_SIDE;
    while capacitance(side + GRID) <= cfd_add {
        side += GRID;
    }
    if (capacitance(side + GRID) - cfd_add).abs() < (cfd_add - capacitance(side)).abs() {
        side += GRID;
    }
    Ok(Some(side))
}
