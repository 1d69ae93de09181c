// Rectangles and drawn cells

use std::collections::BTreeMap;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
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

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn moved(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    PSd,
    NWell,
    Boundary,
}

impl Layer {
    pub fn tech_name(&self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::Via2 => "Via2",
            Layer::Metal3 => "Metal3",
            Layer::PSd => "pSD",
            Layer::NWell => "NWell",
            Layer::Boundary => "prBoundary",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub direction: PinDirection,
    pub usage: PinUse,
    pub rects: Vec<(Layer, Rect)>,
    /// Gate area under the pin's net in um2, for the LEF's antenna figure.
    pub gate_area: Option<f64>,
}

#[derive(Clone, Debug)]
pub struct Label {
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
    pub text: String,
}

/// A drawn cell: shapes by layer, with the net of each conducting shape where it has one.
#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub width: i64,
    pub height: i64,
    pub shapes: Vec<(Layer, Rect, Option<String>)>,
    pub labels: Vec<Label>,
    pub pins: BTreeMap<String, Pin>,
    pub pin_order: Vec<String>,
    pub obstructions: Vec<(Layer, Rect)>,
}

impl Cell {
    pub fn new(name: &str, width: i64, height: i64) -> Cell {
        Cell {
            name: name.to_string(),
            width,
            height,
            shapes: Vec::new(),
            labels: Vec::new(),
            pins: BTreeMap::new(),
            pin_order: Vec::new(),
            obstructions: Vec::new(),
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect, None));
    }

    pub fn wire(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push((layer, rect, Some(net.to_string())));
    }

    pub fn net_shapes(&self, layer: Layer, net: &str) -> Vec<Rect> {
        self.shapes
            .iter()
            .filter(|(one, _, owner)| *one == layer && owner.as_deref() == Some(net))
            .map(|(_, rect, _)| *rect)
            .collect()
    }
}
