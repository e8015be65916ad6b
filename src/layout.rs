// ----------------------------------------------------------------------------
// layout.rs : shapes, labels and instances, written as GDS
// ----------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::path::Path;

use chrono::{DateTime, NaiveDateTime};
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};

use crate::geometry::Rect;
use crate::kit::{Kit, Layer, Purpose};
use crate::{files, Error};

/// One drawn rectangle, with the net it carries where that is known.
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A port label on a routing layer, placed over that port's metal.
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

/// A placed copy of another cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: Box<Layout>,
    pub x: i64,
    pub y: i64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Layout {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Layout {
    pub fn new(name: impl Into<String>) -> Layout {
        Layout {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn draw(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape {
            layer,
            purpose: Purpose::Drawing,
            rect,
            net: None,
        });
    }

    pub fn draw_net(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape {
            layer,
            purpose: Purpose::Drawing,
            rect,
            net: Some(net.to_string()),
        });
    }

    /// A port: its pin shape over `rect` and its label at the centre.
    pub fn port(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push(Shape {
            layer,
            purpose: Purpose::Pin,
            rect,
            net: Some(net.to_string()),
        });
        let (x, y) = rect.center();
        self.labels.push(Label {
            text: net.to_string(),
            layer,
            x,
            y,
        });
    }

    /// Copy another layout's shapes in, moved by (dx, dy).
    pub fn merge(&mut self, other: &Layout, dx: i64, dy: i64) {
        for shape in &other.shapes {
            let mut moved = shape.clone();
            moved.rect = shape.rect.shift(dx, dy);
            self.shapes.push(moved);
        }
        for label in &other.labels {
            let mut moved = label.clone();
            moved.x += dx;
            moved.y += dy;
            self.labels.push(moved);
        }
    }

    /// Bounding box of every drawn shape, this cell's and its instances'.
    pub fn bbox(&self) -> Option<Rect> {
        let own = self
            .shapes
            .iter()
            .filter(|s| s.purpose == Purpose::Drawing)
            .map(|s| s.rect);
        let placed = self
            .instances
            .iter()
            .filter_map(|i| i.cell.bbox().map(|b| b.shift(i.x, i.y)));
        own.chain(placed).reduce(|a, b| a.union(&b))
    }

    pub fn shapes_on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer && s.purpose == Purpose::Drawing)
    }

    /// Port names, in the order their labels were placed.
    pub fn port_names(&self) -> Vec<String> {
        let mut seen = BTreeSet::new();
        self.labels
            .iter()
            .filter(|l| seen.insert(l.text.clone()))
            .map(|l| l.text.clone())
            .collect()
    }

    // ------------------------------------------------------------------------
    // GDS
    // ------------------------------------------------------------------------

    pub fn to_gds(&self, kit: &Kit) -> Result<GdsLibrary, Error> {
        let dates = stamps()?;
        let mut library = GdsLibrary::new(self.name.clone());
        library.units = GdsUnits::new(1e-3, 1e-9);
        library.dates = dates.clone();
        let mut written = BTreeSet::new();
        self.write_structs(kit, &dates, &mut library, &mut written)?;
        Ok(library)
    }

    fn write_structs(
        &self,
        kit: &Kit,
        dates: &GdsDateTimes,
        library: &mut GdsLibrary,
        written: &mut BTreeSet<String>,
    ) -> Result<(), Error> {
        if !written.insert(self.name.clone()) {
            return Ok(());
        }
        for instance in &self.instances {
            instance.cell.write_structs(kit, dates, library, written)?;
        }

        let mut cell = GdsStruct::new(self.name.clone());
        cell.dates = dates.clone();
        for shape in &self.shapes {
            let (layer, datatype) = kit.gds(shape.layer, shape.purpose)?;
            let r = shape.rect;
            let xy = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]
                .iter()
                .map(|&(x, y)| point(x, y))
                .collect::<Result<Vec<_>, _>>()?;
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer,
                datatype,
                xy,
                ..Default::default()
            }));
        }
        for label in &self.labels {
            let (layer, texttype) = kit.gds(label.layer, Purpose::Label)?;
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: label.text.clone(),
                layer,
                texttype,
                xy: point(label.x, label.y)?,
                ..Default::default()
            }));
        }
        for instance in &self.instances {
            cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.name.clone(),
                xy: point(instance.x, instance.y)?,
                ..Default::default()
            }));
        }
        library.structs.push(cell);
        Ok(())
    }

    /// The GDS stream in memory.
    pub fn gds_bytes(&self, kit: &Kit) -> Result<Vec<u8>, Error> {
        let mut bytes = Vec::new();
        self.to_gds(kit)?
            .write(&mut bytes)
            .map_err(|err| Error::Io(format!("{}: GDS writer: {err}", self.name)))?;
        Ok(bytes)
    }

    pub fn write_gds(&self, kit: &Kit, path: &Path) -> Result<(), Error> {
        files::write_whole(path, &self.gds_bytes(kit)?)
    }
}

fn point(x: i64, y: i64) -> Result<GdsPoint, Error> {
    let fit = |v: i64| i32::try_from(v).map_err(|_| Error::Io(format!("coordinate {v} nm does not fit GDS")));
    Ok(GdsPoint::new(fit(x)?, fit(y)?))
}

/// Last second of the year 9999, the latest stamp taken.
const LAST_STAMP: i64 = 253_402_300_799;

/// Stamps from SOURCE_DATE_EPOCH, or the Unix epoch when unset, so builds repeat byte for byte.
fn stamps() -> Result<GdsDateTimes, Error> {
    let seconds = match std::env::var("SOURCE_DATE_EPOCH") {
        Err(std::env::VarError::NotPresent) => 0,
        Err(std::env::VarError::NotUnicode(raw)) => return Err(garbled_epoch(&raw.to_string_lossy())),
        Ok(text) => parse_epoch(&text).ok_or_else(|| garbled_epoch(&text))?,
    };
    let stamp: NaiveDateTime = DateTime::from_timestamp(seconds, 0)
        .ok_or_else(|| garbled_epoch(&seconds.to_string()))?
        .naive_utc();
    Ok(GdsDateTimes {
        modified: stamp,
        accessed: stamp,
    })
}

fn parse_epoch(text: &str) -> Option<i64> {
    if text.is_empty() || !text.chars().all(|c| c.is_ascii_digit()) {
        return None;
    }
    text.parse().ok().filter(|seconds| *seconds <= LAST_STAMP)
}

fn garbled_epoch(text: &str) -> Error {
    Error::Io(format!(
        "SOURCE_DATE_EPOCH of {text:?} is not a whole number of seconds from 0 to {LAST_STAMP}"
    ))
}
