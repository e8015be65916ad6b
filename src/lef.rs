// ----------------------------------------------------------------------------
// lef.rs : LEF abstract from the drawn ports and metal
// ----------------------------------------------------------------------------

use std::collections::BTreeMap;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use crate::geometry::Rect;
use crate::kit::Purpose;
use crate::layout::Layout;
use crate::Error;

/// Ports that are the substrate's own tap: a body, or a photodiode's anode.
const SUBSTRATE_PORTS: [&str; 2] = ["B", "A"];

fn decimal(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(r.x0), decimal(r.y0)),
        LefPoint::new(decimal(r.x1), decimal(r.y1)),
    ))
}

/// One macro: size from the drawn outline, a pin for each port in order,
/// holding its labelled net's metal, and other routing shapes as obstruction.
pub fn abstract_of(layout: &Layout, ports: &[String]) -> Result<LefLibrary, Error> {
    let outline = layout
        .bbox()
        .ok_or_else(|| Error::Io(format!("{}: nothing drawn, so no LEF", layout.name)))?;
    if outline.x0 != 0 || outline.y0 != 0 {
        return Err(Error::Io(format!(
            "{}: outline starts at ({}, {}) nm, not at the origin",
            layout.name, outline.x0, outline.y0
        )));
    }
    let labelled = layout.port_names();
    if let Some(port) = ports.iter().find(|p| !labelled.contains(p)) {
        return Err(Error::Io(format!("{}: port {port} has no label", layout.name)));
    }

    let mut pins: BTreeMap<String, BTreeMap<&'static str, Vec<LefGeometry>>> = BTreeMap::new();
    let mut obstructions: BTreeMap<&'static str, Vec<LefGeometry>> = BTreeMap::new();
    for shape in &layout.shapes {
        if shape.purpose != Purpose::Drawing {
            continue;
        }
        let Some(name) = shape.layer.lef_name() else {
            continue;
        };
        let port = shape
            .net
            .as_ref()
            .filter(|net| ports.contains(net) && name != "li1");
        match port {
            Some(net) => pins
                .entry(net.clone())
                .or_default()
                .entry(name)
                .or_default()
                .push(rect(&shape.rect)),
            None => obstructions.entry(name).or_default().push(rect(&shape.rect)),
        }
    }

    let mut cell = LefMacro::new(layout.name.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.foreign = Some(LefForeign {
        cell_name: layout.name.clone(),
        pt: Some(LefPoint::new(decimal(0), decimal(0))),
        orient: Default::default(),
    });
    cell.origin = Some(LefPoint::new(decimal(0), decimal(0)));
    cell.size = Some((decimal(outline.x1), decimal(outline.y1)));

    for port in ports {
        let Some(layers) = pins.remove(port) else {
            return Err(Error::Io(format!("{}: port {port} has no metal", layout.name)));
        };
        cell.pins.push(LefPin {
            name: port.clone(),
            direction: Some(LefPinDirection::Inout),
            use_: Some(if SUBSTRATE_PORTS.contains(&port.as_str()) { LefPinUse::Ground } else { LefPinUse::Analog }),
            ports: vec![LefPort {
                class: None,
                layers: layers
                    .into_iter()
                    .map(|(layer, geometries)| LefLayerGeometries {
                        layer_name: layer.to_string(),
                        geometries,
                        ..Default::default()
                    })
                    .collect(),
            }],
            ..Default::default()
        });
    }
    cell.obs = obstructions
        .into_iter()
        .map(|(layer, geometries)| LefLayerGeometries {
            layer_name: layer.to_string(),
            geometries,
            ..Default::default()
        })
        .collect();

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(cell);
    Ok(library)
}

/// LEF text of a library. lef21 0.2 ends the MACRO line with a semicolon,
/// which LEF does not allow and its own reader refuses, so it is dropped.
pub fn to_text(library: &LefLibrary) -> Result<String, Error> {
    let text = library
        .to_string()
        .map_err(|err| Error::Io(format!("LEF writer: {err:?}")))?;
    let lines: Vec<String> = text
        .lines()
        .map(|line| match line.trim_end().strip_prefix("MACRO ") {
            Some(rest) => format!("MACRO {}", rest.trim_end_matches(';').trim_end()),
            None => line.trim_end().to_string(),
        })
        .collect();
    Ok(lines.join("\n") + "\n")
}
