// GDS writer

use std::path::Path;

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use crate::error::{write_whole, Error, Result};
use crate::geom::{Cell, Rect};
use crate::tech::Tech;

fn point(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: vec![
            point(rect.x0, rect.y0),
            point(rect.x1, rect.y0),
            point(rect.x1, rect.y1),
            point(rect.x0, rect.y1),
            point(rect.x0, rect.y0),
        ],
        ..Default::default()
    })
}

/// A fixed date, so that a rebuilt GDS equals the last one byte for byte.
fn fixed_dates() -> GdsDateTimes {
    serde_json::from_value(serde_json::json!({"modified": "2000-01-01T00:00:00", "accessed": "2000-01-01T00:00:00"}))
        .expect("a valid date")
}

pub fn library(tech: &Tech, cell: &Cell) -> GdsLibrary {
    let mut structure = GdsStruct::new(cell.name.clone());
    structure.dates = fixed_dates();
    for (layer, rect, _) in &cell.shapes {
        structure.elems.push(boundary(tech.layer(layer.tech_name()), rect));
    }
    for pin in cell.pins.values() {
        for (layer, rect) in &pin.rects {
            structure.elems.push(boundary(tech.layer(&format!("{}_pin", layer.tech_name())), rect));
        }
    }
    for label in &cell.labels {
        let layer = tech.layer(&format!("{}_label", label.layer.tech_name()));
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: layer.0,
            texttype: layer.1,
            xy: point(label.x, label.y),
            ..Default::default()
        }));
    }
    let mut library = GdsLibrary::new(cell.name.clone());
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

pub fn write(tech: &Tech, cell: &Cell, path: &Path) -> Result<()> {
    let library = library(tech, cell);
    write_whole(path, |temporary| library.save(temporary).map_err(|error| Error::at(path, format!("cannot write GDS: {error:?}"))))
}
