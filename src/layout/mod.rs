pub mod comparator;
pub mod offset_string;
pub mod ota;
pub mod primitives;
pub mod rampgen;
pub mod route;
pub mod rows;
pub mod rppd;

use crate::tech::sg13g2::{self as t, Layer};
use std::error::Error;
use std::path::Path;

/// The date of every GDS library and structure, in place of gds21's clock: two builds then give
/// the same bytes, so the GDS hashes that the datasheet quotes can be made again.
pub const GDS_DATE: &str = "1970-01-01T00:00:00";

/// GDS_DATE as gds21's modification and access dates.
pub fn gds_dates() -> Result<gds21::GdsDateTimes, Box<dyn Error>> {
    // gds21 keeps its dates in chrono types without re-exporting chrono, so they are read through serde
    let date = serde_json::Value::from(GDS_DATE);
    let dates = serde_json::json!({ "modified": date, "accessed": date });
    serde_json::from_value(dates).map_err(|e| format!("GDS date {GDS_DATE}: {e}").into())
}

/// An axis-aligned rectangle in nm, x0 < x1 and y0 < y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    /// A square or rectangle of size w x h centred on (cx, cy).
    pub fn centred(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - t::half(w), cy - t::half(h), cx - t::half(w) + w, cy - t::half(h) + h)
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(self.x0.min(o.x0), self.y0.min(o.y0), self.x1.max(o.x1), self.y1.max(o.y1))
    }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    /// Mirror about the line y = axis.
    pub fn flip_y(&self, axis: i64) -> Rect {
        Rect::new(self.x0, 2 * axis - self.y1, self.x1, 2 * axis - self.y0)
    }
    pub fn cx(&self) -> i64 {
        (self.x0 + self.x1) / 2
    }
    pub fn cy(&self) -> i64 {
        (self.y0 + self.y1) / 2
    }
    /// True when the two rectangles come closer than `space` (touching or overlapping counts).
    pub fn near(&self, o: &Rect, space: i64) -> bool {
        self.x0 < o.x1 + space && o.x0 < self.x1 + space && self.y0 < o.y1 + space && o.y0 < self.y1 + space
    }
}

/// A port: its net name, the metal its text sits on, and the shape under the text.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A drawn cell: shapes by layer, pins, and its outline.
#[derive(Clone, Debug, Default)]
pub struct Drawn {
    pub name: String,
    pub shapes: Vec<(Layer, Rect)>,
    pub pins: Vec<Pin>,
}

impl Drawn {
    pub fn new(name: &str) -> Drawn {
        Drawn { name: name.into(), ..Default::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn extend(&mut self, other: &Drawn) {
        self.shapes.extend(other.shapes.iter().cloned());
        self.pins.extend(other.pins.iter().cloned());
    }

    /// The bounding box of every drawn shape.
    pub fn bbox(&self) -> Rect {
        self.shapes.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b)).unwrap_or(Rect::new(0, 0, 0, 0))
    }

    /// The outline: the bounding box, snapped outwards to the grid.
    pub fn outline(&self) -> Rect {
        let b = self.bbox();
        Rect::new(b.x0.div_euclid(t::GRID) * t::GRID, b.y0.div_euclid(t::GRID) * t::GRID, t::snap_up(b.x1), t::snap_up(b.y1))
    }

    pub fn width_um(&self) -> f64 {
        self.outline().width() as f64 / 1000.0
    }
    pub fn height_um(&self) -> f64 {
        self.outline().height() as f64 / 1000.0
    }
    pub fn area_um2(&self) -> f64 {
        self.width_um() * self.height_um()
    }

    /// Moves everything so that the outline's lower-left corner is at the origin.
    pub fn to_origin(&mut self) {
        let o = self.outline();
        for (_, r) in self.shapes.iter_mut() {
            *r = r.shift(-o.x0, -o.y0);
        }
        for p in self.pins.iter_mut() {
            p.rect = p.rect.shift(-o.x0, -o.y0);
        }
    }

    pub fn write_gds(&self, path: &Path) -> Result<(), Box<dyn Error>> {
        use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
        let dates = gds_dates()?;
        let mut cell = GdsStruct::new(&self.name);
        cell.dates = dates.clone();
        let point = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
        let mut boxes: Vec<(Layer, Rect)> = self.shapes.clone();
        boxes.push((t::PRBOUNDARY, self.outline()));
        for (layer, r) in &boxes {
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: layer.number,
                datatype: layer.datatype,
                xy: vec![point(r.x0, r.y0), point(r.x1, r.y0), point(r.x1, r.y1), point(r.x0, r.y1), point(r.x0, r.y0)],
                ..Default::default()
            }));
        }
        for pin in &self.pins {
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: pin.net.clone(),
                layer: pin.layer.number,
                texttype: t::LABEL_DATATYPE,
                xy: point(pin.rect.cx(), pin.rect.cy()),
                ..Default::default()
            }));
        }
        let mut lib = GdsLibrary::new(&self.name);
        lib.units = GdsUnits::new(1e-3, 1e-9);
        lib.dates = dates;
        lib.structs.push(cell);
        lib.save(path).map_err(|e| format!("{}: {e:?}", path.display()))?;
        Ok(())
    }

    /// The LEF abstract: size, one PIN per port with its shapes, and every metal as OBS.
    pub fn lef(&self) -> Result<String, Box<dyn Error>> {
        use lef21::*;
        let dec = |nm: i64| LefDecimal::new(nm, 3);
        let rect = |r: &Rect| LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))));
        let o = self.outline();
        let mut mac = LefMacro::new(&self.name);
        mac.class = Some(LefMacroClass::Block { tp: None });
        mac.origin = Some(LefPoint::new(dec(0), dec(0)));
        mac.size = Some((dec(o.width()), dec(o.height())));
        mac.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
        let mut names: Vec<&str> = self.pins.iter().map(|p| p.net.as_str()).collect();
        names.dedup();
        for name in names {
            let mut layers: Vec<LefLayerGeometries> = Vec::new();
            for pin in self.pins.iter().filter(|p| p.net == name) {
                let entry = match layers.iter_mut().find(|l| l.layer_name == pin.layer.name) {
                    Some(entry) => entry,
                    None => {
                        layers.push(LefLayerGeometries { layer_name: pin.layer.name.into(), ..Default::default() });
                        layers.last_mut().unwrap()
                    }
                };
                entry.geometries.push(rect(&pin.rect.shift(-o.x0, -o.y0)));
            }
            mac.pins.push(LefPin {
                name: name.into(),
                ports: vec![LefPort { class: None, layers }],
                direction: Some(LefPinDirection::Inout),
                use_: Some(if name == "VDD" { LefPinUse::Power } else if name == "VSS" { LefPinUse::Ground } else { LefPinUse::Signal }),
                ..Default::default()
            });
        }
        for metal in t::METALS {
            let shapes: Vec<&Rect> = self.shapes.iter().filter(|(l, _)| *l == metal).map(|(_, r)| r).collect();
            if !shapes.is_empty() {
                // The whole extent of each metal is an obstruction; pins sit inside it.
                let all = shapes.iter().fold(*shapes[0], |a, b| a.union(b));
                mac.obs.push(LefLayerGeometries { layer_name: metal.name.into(), geometries: vec![rect(&all.shift(-o.x0, -o.y0))], ..Default::default() });
            }
        }
        let lib = LefLibrary { macros: vec![mac], version: Some(LefDecimal::new(58, 1)), ..Default::default() };
        Ok(format!("# generated by `azuslope build`; do not edit\n{}", lib.to_string().map_err(|e| format!("{e:?}"))?))
    }
}
