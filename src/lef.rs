// LEF writer

use std::path::Path;
use std::str::FromStr;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin, LefPinAntennaAttr,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSite, LefSymmetry,
};

use crate::error::{write_text, Error, Result};
use crate::geom::{Cell, Layer, PinDirection, PinUse, Rect};
use crate::tech::Tech;

fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(microns(rect.x0), microns(rect.y0)),
        LefPoint::new(microns(rect.x1), microns(rect.y1)),
    ))
}

fn geometries(rects: &[(Layer, Rect)]) -> Vec<LefLayerGeometries> {
    let mut layers: Vec<LefLayerGeometries> = Vec::new();
    for (layer, one) in rects {
        let name = layer.tech_name();
        match layers.iter_mut().find(|group| group.layer_name == name) {
            Some(group) => group.geometries.push(rect(one)),
            None => layers.push(LefLayerGeometries { layer_name: name.to_string(), geometries: vec![rect(one)], ..Default::default() }),
        }
    }
    layers
}

/// lef21 keeps the fields of an antenna figure private, so it is built through serde.
fn gate_area(area: f64) -> LefPinAntennaAttr {
    let value = LefDecimal::from_str(&format!("{area:.4}")).expect("a decimal");
    serde_json::from_value(serde_json::json!({"key": "ANTENNAGATEAREA", "val": value, "layer": "Metal1"})).expect("an antenna figure")
}

pub fn cell_macro(tech: &Tech, cell: &Cell) -> LefMacro {
    let mut pins = Vec::new();
    for name in &cell.pin_order {
        let Some(pin) = cell.pins.get(name) else { continue };
        let mut rects = pin.rects.clone();
        rects.sort();
        rects.dedup();
        pins.push(LefPin {
            name: name.clone(),
            ports: vec![LefPort { class: None, layers: geometries(&rects) }],
            direction: Some(match pin.direction {
                PinDirection::Input => LefPinDirection::Input,
                PinDirection::Output => LefPinDirection::Output { tristate: false },
                PinDirection::Inout => LefPinDirection::Inout,
            }),
            use_: Some(match pin.usage {
                PinUse::Signal => LefPinUse::Signal,
                PinUse::Power => LefPinUse::Power,
                PinUse::Ground => LefPinUse::Ground,
            }),
            antenna_attrs: pin.gate_area.map(gate_area).into_iter().collect(),
            ..Default::default()
        });
    }
    LefMacro {
        name: cell.name.clone(),
        pins,
        obs: geometries(&cell.obstructions),
        class: Some(LefMacroClass::Core { tp: None }),
        foreign: Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(microns(0), microns(0))), orient: Default::default() }),
        origin: Some(LefPoint::new(microns(0), microns(0))),
        size: Some((microns(cell.width), microns(cell.height))),
        symmetry: Some(vec![LefSymmetry::X, LefSymmetry::Y]),
        site: Some(tech.template.site_name.clone()),
        ..Default::default()
    }
}

fn library() -> LefLibrary {
    LefLibrary {
        version: Some(LefDecimal::from_str("5.8").expect("a decimal")),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        ..Default::default()
    }
}

fn text(lib: &LefLibrary, path: &Path) -> Result<String> {
    let text = lib.to_string().map_err(|error| Error::at(path, format!("cannot write LEF: {error:?}")))?;
    Ok(tidy(&text))
}

fn site_library(tech: &Tech) -> LefLibrary {
    let mut lib = library();
    lib.sites.push(LefSite {
        name: tech.template.site_name.clone(),
        class: lef21::LefSiteClass::Core,
        size: (microns(tech.template.site_width), microns(tech.template.height)),
        symmetry: Some(vec![LefSymmetry::Y]),
        row_pattern: Default::default(),
    });
    lib
}

pub fn write_cell(tech: &Tech, cell: &Cell, path: &Path) -> Result<()> {
    let mut lib = library();
    lib.macros.push(cell_macro(tech, cell));
    write_text(path, &text(&lib, path)?)
}

pub fn write_site(tech: &Tech, path: &Path) -> Result<()> {
    write_text(path, &text(&site_library(tech), path)?)
}

/// Keywords of lines that open or close a block. SITE opens one only outside a macro.
const BLOCK_KEYWORDS: [&str; 7] = ["MACRO", "SITE", "PIN", "PORT", "OBS", "UNITS", "END"];

/// Rebuild every line of lef21's text from its words and set each semicolon by the LEF 5.8 grammar.
///
/// lef21 0.2.0 glues the semicolon to the site's class (CLASS CORE;, which OpenROAD refuses), ends the MACRO and SITE
/// lines and their END lines with a semicolon, and leaves double and trailing spaces. Each line is split into words,
/// with a glued semicolon split off, and joined again with single spaces. Block lines then get no semicolon and every
/// other statement ends with " ;".
fn tidy(text: &str) -> String {
    let mut out = String::from("# Generated by opril from tech/template.toml and the cell's recipe; do not edit.\n");
    for line in text.lines() {
        let indent = &line[..line.len() - line.trim_start().len()];
        let mut words: Vec<&str> = line
            .split_whitespace()
            .flat_map(|word| match word.strip_suffix(';') {
                Some(head) if !head.is_empty() => vec![head, ";"],
                _ => vec![word],
            })
            .collect();
        while words.last() == Some(&";") {
            words.pop();
        }
        if let Some(keyword) = words.first() {
            let site_of_macro = *keyword == "SITE" && !indent.is_empty();
            out.push_str(indent);
            out.push_str(&words.join(" "));
            if !BLOCK_KEYWORDS.contains(keyword) || site_of_macro {
                out.push_str(" ;");
            }
        }
        out.push('\n');
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geom::Pin;

    fn tech() -> Tech {
        Tech::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tech")).unwrap()
    }

    fn cell() -> Cell {
        let mut cell = Cell::new("opril_demo", 960, 5040);
        cell.pins.insert(
            "A".into(),
            Pin {
                direction: PinDirection::Input,
                usage: PinUse::Signal,
                rects: vec![(Layer::Metal1, Rect::new(400, 1600, 560, 2600))],
                gate_area: Some(0.2418),
            },
        );
        cell.pins.insert(
            "VDD".into(),
            Pin { direction: PinDirection::Inout, usage: PinUse::Power, rects: vec![(Layer::Metal1, Rect::new(0, 4820, 960, 5260))], gate_area: None },
        );
        cell.pin_order = vec!["A".into(), "VDD".into()];
        cell.obstructions = vec![(Layer::Metal2, Rect::new(100, 1000, 300, 1200))];
        cell
    }

    #[test]
    fn site_text() {
        let path = Path::new("opril_site.lef");
        let expected = "\
# Generated by opril from tech/template.toml and the cell's recipe; do not edit.
VERSION 5.8 ;
BUSBITCHARS \"[]\" ;
DIVIDERCHAR \"/\" ;
SITE opril_core
    CLASS CORE ;
    SYMMETRY Y ;
    SIZE 0.48 BY 5.04 ;
END opril_core
END LIBRARY

";
        assert_eq!(text(&site_library(&tech()), path).unwrap(), expected);
    }

    #[test]
    fn every_macro_statement_ends_in_a_spaced_semicolon() {
        let tech = tech();
        let mut lib = library();
        lib.macros.push(cell_macro(&tech, &cell()));
        let text = text(&lib, Path::new("opril_demo.lef")).unwrap();
        let blocks = ["MACRO opril_demo", "PIN A", "PORT", "END", "END A", "PIN VDD", "END VDD", "OBS", "END opril_demo", "END LIBRARY"];
        for line in text.lines().skip(1).filter(|line| !line.trim().is_empty()) {
            let statement = line.trim_start();
            assert_eq!(statement, statement.split_whitespace().collect::<Vec<_>>().join(" "), "spacing in '{line}'");
            assert!(blocks.contains(&statement) || (statement.ends_with(" ;") && statement.matches(';').count() == 1), "'{line}'");
        }
        for statement in [
            "    CLASS CORE ;",
            "    FOREIGN opril_demo 0 0 ;",
            "    ORIGIN 0 0 ;",
            "    SIZE 0.96 BY 5.04 ;",
            "    SYMMETRY X Y ;",
            "    SITE opril_core ;",
            "        DIRECTION INPUT ;",
            "        USE SIGNAL ;",
            "        ANTENNAGATEAREA 0.2418 LAYER Metal1 ;",
            "            LAYER Metal1 ;",
            "                RECT 0.4 1.6 0.56 2.6 ;",
            "        LAYER Metal2 ;",
            "            RECT 0.1 1 0.3 1.2 ;",
        ] {
            assert!(text.lines().any(|line| line == statement), "no '{statement}' in\n{text}");
        }
    }

    #[test]
    fn glued_and_stray_semicolons_are_set_right() {
        let lef21 = "SITE core ; \n    CLASS CORE;\nEND core ; \nMACRO cell ; \n    CLASS CORE  ;\n    SITE core ;\n    OBS \n    END \nEND cell \n";
        let expected = "SITE core\n    CLASS CORE ;\nEND core\nMACRO cell\n    CLASS CORE ;\n    SITE core ;\n    OBS\n    END\nEND cell\n";
        assert_eq!(tidy(lef21).lines().skip(1).collect::<Vec<_>>().join("\n") + "\n", expected);
    }
}
