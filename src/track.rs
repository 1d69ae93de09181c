// Track model: a routing grid over a placed row

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::cpsat::{Expr, Lit, Model, Var};
use crate::error::{Error, Result};
use crate::geom::{Layer, Rect};
use crate::guide;
use crate::plan::{Access, Plan};
use crate::recipe::{Direction, Source};
use crate::solution;
use crate::spice::Polarity;
use crate::tech::Tech;

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";

/// Sizes of the routing shapes, from the kit's rules.
#[derive(Clone, Copy, Debug)]
pub struct Sizes {
    pub metal1: i64,
    pub metal2: i64,
    pub metal3: i64,
    pub via1: i64,
    pub via2: i64,
    /// Metal1 around a Via1, upright: V1.c at the sides and V1.c1 at the ends.
    pub landing1: (i64, i64),
    /// Metal2 around a Via1 or a Via2, along the track: M2.c1 and V2.c1 at the ends, M2.c and V2.c at the sides.
    pub landing2: (i64, i64),
    /// Metal3 around a Via2, along the track: M3.c1 at the ends and M3.c at the sides.
    pub landing3: (i64, i64),
    /// Metal1 of a band contact: width and height.
    pub band_bar: (i64, i64),
    /// Metal1 of a gate pad: Cont with M1.c1 at its left and right ends.
    pub pad: (i64, i64),
    /// Least run of Metal2 or Metal3 from a horizontal end, for M2.d and M3.d.
    pub run2: i64,
    pub run3: i64,
    /// Least run of Metal2 from a horizontal end to a turn across the tracks, for M2.d.
    pub corner2: i64,
    /// Metal1 that a lone Via1 landing lacks for M1.d.
    pub landing_deficit: i64,
    /// Least distance from the cell side: half of M1.b (the template's), M2.b and M3.b.
    pub sides: [i64; 3],
}

fn up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

impl Sizes {
    pub fn new(tech: &Tech) -> Sizes {
        let r = &tech.rules;
        let grid = tech.grid;
        let metal2 = r.m2_a.max(r.v1_a + 2 * r.m2_c).max(r.v2_a + 2 * r.v2_c);
        let metal3 = r.m3_a.max(r.v2_a + 2 * r.m3_c);
        let landing1 = (r.v1_a + 2 * r.v1_c, r.v1_a + 2 * r.v1_c1);
        let landing2 = (r.v1_a.max(r.v2_a) + 2 * r.m2_c1.max(r.v2_c1), metal2);
        let landing3 = (r.v2_a + 2 * r.m3_c1, metal3);
        // the band contact's Metal1 fills the height between the pad rows less M1.b on each side, and is wide
        // enough for M1.d, so that it stands clear of every pad
        let t = &tech.template;
        let between_pads = (t.pmos_gate_track - t.nmos_gate_track) * t.track_pitch - r.cnt_a - 2 * r.m1_b;
        let bar_height = (between_pads / (2 * grid)) * 2 * grid;
        let bar_width = up((r.m1_d + bar_height - 1) / bar_height, 2 * grid).max(r.cnt_a + 2 * r.m1_c1);
        // a horizontal piece that ends in a landing at one end and a node at the other
        let run = |area: i64, width: i64, landing: i64| up((area + width - 1) / width - landing / 2 - width / 2, grid);
        Sizes {
            metal1: r.m1_a,
            metal2,
            metal3,
            via1: r.v1_a,
            via2: r.v2_a,
            landing1,
            landing2,
            landing3,
            band_bar: (bar_width, bar_height),
            pad: (r.cnt_a + 2 * r.m1_c1, r.cnt_a),
            run2: run(r.m2_d, metal2, landing2.0),
            run3: run(r.m3_d, metal3, landing3.0),
            corner2: up(run(r.m2_d, metal2, landing2.0) - t.track_pitch, grid).max(0),
            landing_deficit: (r.m1_d - landing1.0 * landing1.1).max(0),
            sides: [tech.template.metal_edge, up((r.m2_b + 1) / 2, grid), up((r.m3_b + 1) / 2, grid)],
        }
    }
}

/// Least spacing of two shapes of a layer, with the wide-metal rules M1.e, M2.e and M3.e.
pub fn spacing(tech: &Tech, layer: Layer, a: &Rect, b: &Rect) -> i64 {
    let r = &tech.rules;
    let narrow = |rect: &Rect| rect.width().min(rect.height());
    let run = (a.x1.min(b.x1) - a.x0.max(b.x0)).max(a.y1.min(b.y1) - a.y0.max(b.y0));
    let wide = |limit: i64| (narrow(a) > limit || narrow(b) > limit) && run > 1000;
    match layer {
        Layer::Metal1 if wide(300) => r.m1_e,
        Layer::Metal1 => r.m1_b,
        Layer::Metal2 if wide(390) => r.m2_e,
        Layer::Metal2 => r.m2_b,
        Layer::Metal3 if wide(390) => r.m3_e,
        Layer::Metal3 => r.m3_b,
        Layer::Via1 => r.v1_b,
        Layer::Via2 => r.v2_b,
        Layer::Cont => r.cnt_b,
        Layer::GatPoly => r.gat_b,
        _ => 0,
    }
}

/// Gaps between two rectangles in x and y, negative where they overlap.
fn gaps(a: &Rect, b: &Rect) -> (i64, i64) {
    ((b.x0 - a.x1).max(a.x0 - b.x1), (b.y0 - a.y1).max(a.y0 - b.y1))
}

/// Two rectangles joined along a stretch at least as wide as the narrower of them. A shorter joint leaves a
/// neck under the layer's least width, as where a node meets the end of a stub off its centre.
fn touching(a: &Rect, b: &Rect) -> bool {
    let (dx, dy) = gaps(a, b);
    let narrow = |rect: &Rect| rect.width().min(rect.height());
    dx <= 0 && dy <= 0 && (-dx).max(-dy) >= narrow(a).min(narrow(b))
}

/// Closer than the spacing, as the deck measures it (Euclidean).
fn closer(a: &Rect, b: &Rect, space: i64) -> bool {
    let (dx, dy) = gaps(a, b);
    let (dx, dy) = (dx.max(0) as i128, dy.max(0) as i128);
    dx * dx + dy * dy < (space as i128) * (space as i128)
}

/// The stretch between two rectangles that a third one must cover to join them.
fn between(a: &Rect, b: &Rect) -> Rect {
    let span = |a0: i64, a1: i64, b0: i64, b1: i64| if a1 < b0 { (a1, b0) } else if b1 < a0 { (b1, a0) } else { (a0.max(b0), a1.min(b1)) };
    let (x0, x1) = span(a.x0, a.x1, b.x0, b.x1);
    let (y0, y1) = span(a.y0, a.y1, b.y0, b.y1);
    Rect { x0, y0, x1, y1 }
}

fn covers(outer: &Rect, inner: &Rect) -> bool {
    outer.x0 <= inner.x0 && outer.y0 <= inner.y0 && outer.x1 >= inner.x1 && outer.y1 >= inner.y1
}

fn overlap_area(a: &Rect, b: &Rect) -> i64 {
    let w = a.x1.min(b.x1) - a.x0.max(b.x0);
    let h = a.y1.min(b.y1) - a.y0.max(b.y0);
    if w > 0 && h > 0 {
        w * h
    } else {
        0
    }
}

fn area(rect: &Rect) -> i64 {
    rect.width() * rect.height()
}

/// A routing layer of the grid.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Level {
    Metal1,
    Metal2,
    Metal3,
}

impl Level {
    fn layer(self) -> Layer {
        match self {
            Level::Metal1 => Layer::Metal1,
            Level::Metal2 => Layer::Metal2,
            Level::Metal3 => Layer::Metal3,
        }
    }
}

#[derive(Clone, Debug)]
enum Kind {
    Node { level: Level, column: usize, track: i64 },
    /// Horizontal or vertical wire between two nodes of one level.
    Edge { from: usize, to: usize, vertical: bool },
    /// Via1 (lower on Metal1) or Via2 (lower on Metal2).
    Via { lower: usize, upper: usize },
}

#[derive(Clone, Debug)]
struct Item {
    kind: Kind,
    name: String,
    shapes: Vec<(Layer, Rect)>,
    cost: i64,
}

/// A shape that the model may place: a gate pad at one place, an output's pin bar or a tie band contact.
#[derive(Clone, Debug)]
enum ChoiceKind {
    Pad { group: usize, x: i64, track: i64 },
    Bar,
    Band { x: i64 },
}

#[derive(Clone, Debug)]
struct Choice {
    name: String,
    net: usize,
    kind: ChoiceKind,
    shapes: Vec<(Layer, Rect)>,
}

/// A place where a net must be reached: fixed Metal1 (a contact column's stub or an output's riser) or a gate pad.
#[derive(Clone, Debug)]
struct Terminal {
    net: usize,
    fixed: Vec<Rect>,
    /// The choices whose Metal1 joins the terminal (pad places, pin bars).
    choices: Vec<usize>,
    /// The tie band contact that this terminal stands for, whose strap is optional.
    band: Option<usize>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Owner {
    Item(usize),
    Choice(usize),
    Fixed(usize),
}

#[derive(Clone, Debug)]
struct Entry {
    layer: Layer,
    rect: Rect,
    owner: Owner,
}

/// The routing that a solution gives, ready to draw.
#[derive(Clone, Debug, Default)]
pub struct Routing {
    /// Nodes, wires, vias and their landings, by net.
    pub shapes: Vec<(Layer, Rect, String)>,
    /// Chosen pad of each gate group: (x, y of its track).
    pub pads: BTreeMap<usize, (i64, i64)>,
    /// Fixed Metal1 of the signal terminals and the chosen pin bars.
    pub metal: Vec<(Rect, String)>,
    /// Chosen tie band contacts: the contact and its Metal1.
    pub band: Vec<(Rect, Rect)>,
    pub straps: usize,
    /// Net of every routed item, for the checks.
    pub owners: BTreeMap<String, String>,
    /// Items of the solution that no terminal of their net reaches, left out.
    pub loose: Vec<String>,
}

pub struct TrackModel<'a> {
    tech: &'a Tech,
    plan: &'a Plan,
    pub sizes: Sizes,
    cell: String,
    nets: Vec<String>,
    columns: Vec<i64>,
    items: Vec<Item>,
    nodes: BTreeMap<(Level, usize, i64), usize>,
    choices: Vec<Choice>,
    terminals: Vec<Terminal>,
    /// Fixed shapes of every net: rails, supply stubs, contact column stubs, risers.
    fixed: Vec<(Layer, Rect, usize)>,
    /// Nets that may own each item.
    owners: Vec<Vec<usize>>,
    /// Choices that a fixed shape rules out.
    banned: Vec<bool>,
    routed: Vec<bool>,
    root: Vec<Option<usize>>,
    metal3: bool,
    /// Input pins: net and track.
    inputs: Vec<(usize, i64)>,
    /// Nets of the signal pins, which keep access points for the block's router.
    pins: Vec<usize>,
    /// Each net's items that join a fixed shape of it only through a further item.
    notches: Vec<(usize, usize, Vec<Owner>)>,
    /// The guide routing's items by net, the model's hint, where the recipe asks for a guide.
    guide: BTreeSet<(usize, usize)>,
    /// The choices that the guide took: pads and bars.
    guide_choices: BTreeSet<usize>,
    /// Resources of the guide still contested, terminals that it leaves unreached, and its rounds.
    pub guided: Option<(usize, usize, usize)>,
    /// The links (wires and vias) at each node, and the wire between two nodes.
    incident: Vec<Vec<usize>>,
    edge_at: BTreeMap<(usize, usize), usize>,
    /// Metal1 nodes that each choice's Metal1 touches.
    choice_nodes: Vec<Vec<usize>>,
}

pub fn symbol(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect()
}

impl<'a> TrackModel<'a> {
    pub fn new(tech: &'a Tech, plan: &'a Plan, source: &Source) -> Result<TrackModel<'a>> {
        let sizes = Sizes::new(tech);
        let t = &tech.template;
        let r = &tech.rules;
        let width = plan.width;
        let mut model = TrackModel {
            tech,
            plan,
            sizes,
            cell: source.recipe.cell.clone(),
            nets: vec![VSS.to_string(), VDD.to_string()],
            columns: Vec::new(),
            items: Vec::new(),
            nodes: BTreeMap::new(),
            choices: Vec::new(),
            terminals: Vec::new(),
            fixed: Vec::new(),
            owners: Vec::new(),
            banned: Vec::new(),
            routed: Vec::new(),
            root: Vec::new(),
            metal3: source.recipe.routing.metal3,
            inputs: Vec::new(),
            pins: Vec::new(),
            notches: Vec::new(),
            guide: BTreeSet::new(),
            guide_choices: BTreeSet::new(),
            guided: None,
            incident: Vec::new(),
            edge_at: BTreeMap::new(),
            choice_nodes: Vec::new(),
        };
        let mut symbols: BTreeMap<String, String> = BTreeMap::new();
        let mut net = |model: &mut TrackModel, name: &str| -> Result<usize> {
            if let Some(at) = model.nets.iter().position(|one| one == name) {
                return Ok(at);
            }
            if let Some(other) = symbols.insert(symbol(name), name.to_string()) {
                return Err(Error::at(&source.recipe_path, format!("the nets {other} and {name} have one name in the track model")));
            }
            model.nets.push(name.to_string());
            Ok(model.nets.len() - 1)
        };

        // rails and supply stubs
        model.fixed.push((Layer::Metal1, Rect::new(0, -t.rail_width / 2, width, t.rail_width / 2), 0));
        model.fixed.push((Layer::Metal1, Rect::new(0, t.height - t.rail_width / 2, width, t.height + t.rail_width / 2), 1));
        for (name, rect) in &plan.supply {
            let at = net(&mut model, name)?;
            model.fixed.push((Layer::Metal1, *rect, at));
        }

        // contact column stubs, each a terminal, and the outputs' risers with their pin bars
        let mut columns: BTreeSet<i64> = BTreeSet::new();
        for column in plan.columns.iter().filter(|column| column.contacted && column.kind != crate::tech::NetKind::Supply) {
            let at = net(&mut model, &column.net)?;
            let stub = Rect::new(column.x - r.m1_a / 2, column.span.0 - r.m1_c1, column.x + r.m1_a / 2, column.span.1 + r.m1_c1);
            model.fixed.push((Layer::Metal1, stub, at));
            model.terminals.push(Terminal { net: at, fixed: vec![stub], choices: Vec::new(), band: None });
            columns.insert(column.x);
        }
        for terminal in plan.terminals.iter().filter(|one| !one.bars.is_empty()) {
            let Access::Fixed { x } = terminal.access else { continue };
            let at = net(&mut model, &terminal.net)?;
            let riser = Rect::new(x - r.m1_a / 2, terminal.fixed.0, x + r.m1_a / 2, terminal.fixed.1);
            model.fixed.push((Layer::Metal1, riser, at));
            let mut choices = Vec::new();
            for (place, bar) in terminal.bars.iter().enumerate() {
                choices.push(model.choices.len());
                model.choices.push(Choice {
                    name: format!("bar_{}_{place}", symbol(&terminal.net)),
                    net: at,
                    kind: ChoiceKind::Bar,
                    shapes: vec![(Layer::Metal1, bar.moved(x, 0))],
                });
            }
            model.terminals.push(Terminal { net: at, fixed: vec![riser], choices, band: None });
            columns.insert(x);
        }

        // gate pads: one terminal for each group, with a choice for each legal place and track
        for (index, group) in plan.groups.iter().enumerate() {
            let at = net(&mut model, &group.net)?;
            let mut choices = Vec::new();
            for x in &group.candidates {
                for track in model.pad_tracks(group.polarity) {
                    let Some(shapes) = model.pad_shapes(index, *x, track) else { continue };
                    choices.push(model.choices.len());
                    model.choices.push(Choice {
                        name: format!("pad_{index}_{x}_{track}"),
                        net: at,
                        kind: ChoiceKind::Pad { group: index, x: *x, track },
                        shapes,
                    });
                    columns.insert(*x);
                }
            }
            model.terminals.push(Terminal { net: at, fixed: Vec::new(), choices, band: None });
        }

        // tie band contacts on the half-site grid
        let half = t.site_width / 2;
        let band_y = tech.track_y(t.tie_band_track);
        let mut x = half;
        while x < width {
            let metal = Rect::centred(x, band_y, sizes.band_bar.0, sizes.band_bar.1);
            if metal.x0 >= sizes.sides[0] && metal.x1 <= width - sizes.sides[0] {
                let index = model.choices.len();
                model.choices.push(Choice {
                    name: format!("band_{x}"),
                    net: 1,
                    kind: ChoiceKind::Band { x },
                    shapes: vec![(Layer::Metal1, metal), (Layer::Cont, Rect::centred(x, band_y, r.cnt_a, r.cnt_a))],
                });
                model.terminals.push(Terminal { net: 1, fixed: Vec::new(), choices: vec![index], band: Some(index) });
            }
            x += half;
        }

        // pins that the recipe puts on a pad track
        for (name, pin) in &source.recipe.pins {
            let at = net(&mut model, name)?;
            if pin.direction == Direction::Input {
                model.inputs.push((at, pin.track));
            }
            model.pins.push(at);
        }

        // columns: the terminals' places and the half-site grid
        // a grid column closer than a Metal2 width to a terminal's column is left out: its nodes would overlap
        // the terminal's, and such pairs of near places make the search far slower. Site boundaries within a site
        // of a pin's terminal stay, since the block's vertical Metal2 tracks run there and the pin reaches them in
        // Metal1 for its access points.
        let places: Vec<i64> = columns.iter().copied().collect();
        let mut pin_places: Vec<i64> = Vec::new();
        for terminal in model.terminals.iter().filter(|one| model.pins.contains(&one.net)) {
            pin_places.extend(terminal.fixed.iter().map(|rect| (rect.x0 + rect.x1) / 2));
            pin_places.extend(terminal.choices.iter().flat_map(|choice| model.choices[*choice].shapes.iter().map(|(_, rect)| (rect.x0 + rect.x1) / 2)));
        }
        let mut x = half;
        while x < width {
            let boundary = x % t.site_width == 0 && pin_places.iter().any(|place| (place - x).abs() <= t.site_width);
            if boundary || !places.iter().any(|place| *place != x && (place - x).abs() < sizes.metal2) {
                columns.insert(x);
            }
            x += half;
        }
        model.columns = columns.into_iter().collect();
        model.build_grid();
        model.index();
        model.choose_nets();
        model.prune();

        // refuse an input whose placement leaves no pad place on its track
        for (at, track) in &model.inputs {
            let on_track = model.choices.iter().enumerate().any(|(index, choice)| {
                !model.banned[index] && choice.net == *at && matches!(choice.kind, ChoiceKind::Pad { track: one, .. } if one == *track)
            });
            if !on_track {
                return Err(Error::at(
                    &source.recipe_path,
                    format!("input {} is on track {track}, and this placement leaves none of its pads a place on that track", model.nets[*at]),
                ));
            }
        }
        model.guide();
        Ok(model)
    }

    /// Tracks of the gap where a pad of this row may stand.
    fn pad_tracks(&self, polarity: Polarity) -> Vec<i64> {
        let band = self.tech.template.tie_band_track;
        match polarity {
            Polarity::N => (1..band).collect(),
            Polarity::P => (band + 1..self.tech.template.height / self.tech.template.track_pitch).collect(),
        }
    }

    /// Poly, Cont and Metal1 of a group's pad at x on a track, or None where the rules forbid it: the pad and its
    /// bar keep Gat.d from every Activ, the contact keeps Cnt.e, and the pad lies on the gap side of its gates.
    fn pad_shapes(&self, group: usize, x: i64, track: i64) -> Option<Vec<(Layer, Rect)>> {
        let tech = self.tech;
        let r = &tech.rules;
        let t = &tech.template;
        let plan = self.plan;
        let group = &plan.groups[group];
        let y = tech.track_y(track);
        let half_pad = tech.poly_pad() / 2;
        let low = (group.gates.iter().min().unwrap() - r.gat_a / 2).min(x - half_pad);
        let high = (group.gates.iter().max().unwrap() + r.gat_a / 2).max(x + half_pad);
        let bar = Rect::new(low, y - half_pad, high, y + half_pad);
        let contact = Rect::centred(x, y, r.cnt_a, r.cnt_a);
        let width = plan.width;
        let mut activ: Vec<Rect> = plan.runs.iter().map(|run| run.rect).collect();
        activ.push(Rect::new(0, t.substrate_tie.0, width, t.substrate_tie.1));
        activ.push(Rect::new(0, t.tie_band.0, width, t.tie_band.1));
        activ.push(Rect::new(0, t.well_tie.0, width, t.well_tie.1));
        if activ.iter().any(|one| closer(one, &bar, r.gat_d) || closer(one, &contact, r.cnt_e)) {
            return None;
        }
        let gates: Vec<&crate::plan::Gate> = plan.gates.iter().filter(|gate| gate.polarity == group.polarity && group.gates.contains(&gate.x)).collect();
        let beside = |run: &&crate::plan::Run, x: i64| run.rect.x0 <= x && x <= run.rect.x1;
        let gap_side = gates.iter().all(|gate| match group.polarity {
            Polarity::N => y > gate.end && plan.runs.iter().filter(|run| run.rect.y1 <= t.tie_band.0 && beside(run, gate.x)).all(|run| run.rect.y1 < y),
            Polarity::P => y < gate.end && plan.runs.iter().filter(|run| run.rect.y0 >= t.tie_band.1 && beside(run, gate.x)).all(|run| run.rect.y0 > y),
        });
        if !gap_side {
            return None;
        }
        let mut shapes = vec![(Layer::GatPoly, bar)];
        for gate in gates {
            shapes.push((Layer::GatPoly, Rect::new(gate.x - r.gat_a / 2, gate.end, gate.x + r.gat_a / 2, y)));
        }
        shapes.push((Layer::Cont, contact));
        shapes.push((Layer::Metal1, Rect::centred(x, y, self.sizes.pad.0, self.sizes.pad.1)));
        Some(shapes)
    }

    fn node(&self, level: Level, column: usize, track: i64) -> Option<usize> {
        self.nodes.get(&(level, column, track)).copied()
    }

    /// Nodes, wires and vias of every routing layer, each with its shapes.
    fn build_grid(&mut self) {
        let tech = self.tech;
        let s = self.sizes;
        let pitch = tech.template.track_pitch;
        let top = tech.template.height / pitch;
        let first = tech.template.first_signal_track;
        let last = tech.template.last_signal_track;
        let half = tech.template.site_width / 2;
        let levels: Vec<Level> = if self.metal3 { vec![Level::Metal1, Level::Metal2, Level::Metal3] } else { vec![Level::Metal1, Level::Metal2] };
        let width_of = |level: Level| match level {
            Level::Metal1 => s.metal1,
            Level::Metal2 => s.metal2,
            Level::Metal3 => s.metal3,
        };
        let tracks = |level: Level| -> Vec<i64> {
            match level {
                Level::Metal1 => (0..=top).collect(),
                _ => (1..top).collect(),
            }
        };
        let name = |level: Level| match level {
            Level::Metal1 => "1",
            Level::Metal2 => "2",
            Level::Metal3 => "3",
        };
        for level in &levels {
            let w = width_of(*level);
            for (column, x) in self.columns.clone().iter().enumerate() {
                for track in tracks(*level) {
                    let y = track * pitch;
                    let index = self.items.len();
                    self.items.push(Item {
                        kind: Kind::Node { level: *level, column, track },
                        name: format!("n{}_{x}_{track}", name(*level)),
                        shapes: vec![(level.layer(), Rect::centred(*x, y, w, w))],
                        cost: NODE_COST,
                    });
                    self.nodes.insert((*level, column, track), index);
                }
            }
            // wires along the tracks: Metal1 only on the signal tracks, which clear the rails (M1.e)
            for track in tracks(*level) {
                if *level == Level::Metal1 && (track < first || track > last) {
                    continue;
                }
                let present: Vec<usize> = (0..self.columns.len()).filter(|column| self.node(*level, *column, track).is_some()).collect();
                for pair in present.windows(2) {
                    let (Some(from), Some(to)) = (self.node(*level, pair[0], track), self.node(*level, pair[1], track)) else { continue };
                    let (x0, x1) = (self.columns[pair[0]], self.columns[pair[1]]);
                    let y = track * pitch;
                    self.items.push(Item {
                        kind: Kind::Edge { from, to, vertical: false },
                        name: format!("h{}_{x0}_{track}", name(*level)),
                        shapes: vec![(level.layer(), Rect::new(x0 - w / 2, y - w / 2, x1 + w / 2, y + w / 2))],
                        cost: x1 - x0,
                    });
                }
            }
            // wires across the tracks: Metal1 at every column, Metal2 on the half-site grid, Metal3 never
            if *level == Level::Metal3 {
                continue;
            }
            for (column, x) in self.columns.clone().iter().enumerate() {
                if *level == Level::Metal2 && x % half != 0 {
                    continue;
                }
                for track in tracks(*level) {
                    let (Some(from), Some(to)) = (self.node(*level, column, track), self.node(*level, column, track + 1)) else { continue };
                    self.items.push(Item {
                        kind: Kind::Edge { from, to, vertical: true },
                        name: format!("v{}_{x}_{track}", name(*level)),
                        shapes: vec![(level.layer(), Rect::new(x - w / 2, track * pitch - w / 2, x + w / 2, (track + 1) * pitch + w / 2))],
                        cost: pitch,
                    });
                }
            }
        }
        // vias with their landings
        for (lower, upper, cut, landing_low, landing_high, label) in [
            (Level::Metal1, Level::Metal2, (Layer::Via1, s.via1), s.landing1, s.landing2, "via1"),
            (Level::Metal2, Level::Metal3, (Layer::Via2, s.via2), s.landing2, s.landing3, "via2"),
        ] {
            if !levels.contains(&upper) {
                continue;
            }
            for (column, x) in self.columns.clone().iter().enumerate() {
                for track in tracks(upper) {
                    let (Some(low), Some(high)) = (self.node(lower, column, track), self.node(upper, column, track)) else { continue };
                    let y = track * pitch;
                    self.items.push(Item {
                        kind: Kind::Via { lower: low, upper: high },
                        name: format!("{label}_{x}_{track}"),
                        shapes: vec![
                            (cut.0, Rect::centred(*x, y, cut.1, cut.1)),
                            (lower.layer(), Rect::centred(*x, y, landing_low.0, landing_low.1)),
                            (upper.layer(), Rect::centred(*x, y, landing_high.0, landing_high.1)),
                        ],
                        cost: 500,
                    });
                }
            }
        }
    }

    /// The links at each node, the wires by their ends, and the Metal1 nodes under each choice.
    fn index(&mut self) {
        self.incident = vec![Vec::new(); self.items.len()];
        for (index, item) in self.items.iter().enumerate() {
            let (a, b) = match item.kind {
                Kind::Node { .. } => continue,
                Kind::Edge { from, to, .. } => (from, to),
                Kind::Via { lower, upper } => (lower, upper),
            };
            self.incident[a].push(index);
            self.incident[b].push(index);
            if matches!(item.kind, Kind::Edge { .. }) {
                self.edge_at.insert((a.min(b), a.max(b)), index);
            }
        }
        let metal1_nodes: Vec<usize> = (0..self.items.len()).filter(|index| self.stands(Level::Metal1, *index)).collect();
        self.choice_nodes = self
            .choices
            .iter()
            .map(|choice| {
                let metal: Vec<Rect> = choice.shapes.iter().filter(|(layer, _)| *layer == Layer::Metal1).map(|(_, rect)| *rect).collect();
                metal1_nodes.iter().copied().filter(|node| metal.iter().any(|rect| touching(rect, &self.items[*node].shapes[0].1))).collect()
            })
            .collect();
    }

    pub fn net_name(&self, net: usize) -> String {
        self.nets[net].clone()
    }

    /// The nets that the model wires.
    pub fn routed_nets(&self) -> BTreeSet<usize> {
        (0..self.nets.len()).filter(|net| self.routed[*net]).collect()
    }

    /// For a repair: the nets that the broken constraints name, every wired net with a terminal or a hinted item
    /// within `reach` sites of a place that they name, and VDD.
    pub fn free_nets(&self, broken: &[String], reach: i64) -> BTreeSet<usize> {
        let named = crate::route::named_nets(broken);
        let places = crate::route::named_places(broken);
        let margin = reach * self.tech.template.site_width;
        let near = |rect: &Rect| places.iter().any(|x| rect.x0 - margin <= *x && *x <= rect.x1 + margin);
        let mut free: BTreeSet<usize> = (0..self.nets.len()).filter(|net| named.contains(&symbol(&self.nets[*net]))).collect();
        for (index, net) in &self.guide {
            if self.items[*index].shapes.iter().any(|(_, rect)| near(rect)) {
                free.insert(*net);
            }
        }
        for terminal in &self.terminals {
            let choices = terminal.choices.iter().flat_map(|choice| self.choices[*choice].shapes.iter().map(|(_, rect)| *rect));
            if terminal.band.is_none() && terminal.fixed.iter().copied().chain(choices).any(|rect| near(&rect)) {
                free.insert(terminal.net);
            }
        }
        // VDD is always free: its band contacts were reserved before the guide, and its straps are optional
        free.insert(1);
        free.retain(|net| self.routed[*net]);
        free
    }

    /// The model with every net outside `free` held to the hint: its items and its choices.
    pub fn repair(&self, free: &BTreeSet<usize>) -> Model {
        let mut model = self.build(&self.guide, &self.guide_choices, Some(free));
        let names: Vec<String> = free.iter().map(|net| self.nets[*net].clone()).collect();
        model.note(&format!("repair: nets {} free, every other net held to the guide's hint", names.join(" ")));
        model
    }

    /// Nets by their symbols, sorted and joined by commas, for a constraint's name.
    fn net_list(&self, nets: impl Iterator<Item = usize>) -> String {
        let names: BTreeSet<String> = nets.map(|net| symbol(&self.nets[net])).collect();
        names.into_iter().collect::<Vec<_>>().join(",")
    }

    fn track_of(&self, rect: &Rect) -> i64 {
        let pitch = self.tech.template.track_pitch;
        ((rect.y0 + rect.y1) / 2 + pitch / 2).div_euclid(pitch)
    }

    /// An item's place, as x in nm and track: a node's own, or the first end of a wire or via.
    fn place(&self, item: usize) -> String {
        let node = match self.items[item].kind {
            Kind::Node { .. } => item,
            Kind::Edge { from, .. } => from,
            Kind::Via { lower, .. } => lower,
        };
        let Kind::Node { column, track, .. } = self.items[node].kind else { unreachable!("the end of a link is a node") };
        format!("x{} t{track}", self.columns[column])
    }

    /// A choice's place: the centre of its Metal1, or of its first shape.
    fn choice_place(&self, choice: usize) -> String {
        let shapes = &self.choices[choice].shapes;
        let rect = shapes.iter().find(|(layer, _)| *layer == Layer::Metal1).unwrap_or(&shapes[0]).1;
        format!("x{} t{}", (rect.x0 + rect.x1) / 2, self.track_of(&rect))
    }

    fn owner_place(&self, owner: Owner) -> String {
        match owner {
            Owner::Item(index) => self.place(index),
            Owner::Choice(index) => self.choice_place(index),
            Owner::Fixed(_) => String::new(),
        }
    }

    /// A terminal's place: its first fixed shape's, or its first choice's.
    fn terminal_place(&self, number: usize) -> String {
        let terminal = &self.terminals[number];
        match terminal.fixed.first() {
            Some(rect) => format!("x{} t{}", (rect.x0 + rect.x1) / 2, self.track_of(rect)),
            None => terminal.choices.first().map_or(String::new(), |choice| self.choice_place(*choice)),
        }
    }

    /// Nets that the model wires: those with two terminals or more, those whose lone terminal needs Metal1 for
    /// M1.d, and VDD for the straps.
    fn choose_nets(&mut self) {
        let count = self.nets.len();
        let mut terminals = vec![0; count];
        let mut short = vec![false; count];
        for terminal in &self.terminals {
            if terminal.band.is_some() {
                continue;
            }
            terminals[terminal.net] += 1;
            let small = terminal.fixed.iter().map(area).sum::<i64>() < self.tech.rules.m1_d;
            let pads = terminal.choices.iter().any(|choice| matches!(self.choices[*choice].kind, ChoiceKind::Pad { .. }));
            short[terminal.net] |= small && (pads || !terminal.fixed.is_empty());
        }
        self.routed = (0..count).map(|net| net == 1 || (net > 1 && (terminals[net] > 1 || short[net]))).collect();
        self.root = (0..count).map(|net| if net == 1 { None } else { self.terminals.iter().position(|one| one.net == net && one.band.is_none()) }).collect();
    }

    /// Every shape that can take part in a conflict, with what owns it.
    fn entries(&self) -> Vec<Entry> {
        let mut found = Vec::new();
        for (index, item) in self.items.iter().enumerate() {
            for (layer, rect) in &item.shapes {
                found.push(Entry { layer: *layer, rect: *rect, owner: Owner::Item(index) });
            }
        }
        for (index, choice) in self.choices.iter().enumerate() {
            for (layer, rect) in &choice.shapes {
                found.push(Entry { layer: *layer, rect: *rect, owner: Owner::Choice(index) });
            }
        }
        for (layer, rect, net) in &self.fixed {
            found.push(Entry { layer: *layer, rect: *rect, owner: Owner::Fixed(*net) });
        }
        found
    }

    /// Region of a net: its terminals' x span and a site either side.
    fn region(&self, net: usize) -> (i64, i64) {
        if net == 1 {
            return (i64::MIN, i64::MAX);
        }
        let mut low = i64::MAX;
        let mut high = i64::MIN;
        for terminal in self.terminals.iter().filter(|one| one.net == net) {
            let rects = terminal.fixed.iter().copied().chain(terminal.choices.iter().flat_map(|choice| self.choices[*choice].shapes.iter().map(|(_, rect)| *rect)));
            for rect in rects {
                low = low.min(rect.x0);
                high = high.max(rect.x1);
            }
        }
        let margin = self.tech.template.site_width;
        (low - margin, high + margin)
    }

    fn incident(&self, a: usize, b: usize) -> bool {
        let ends = |index: usize| match self.items[index].kind {
            Kind::Node { .. } => vec![],
            Kind::Edge { from, to, .. } => vec![from, to],
            Kind::Via { lower, upper } => vec![lower, upper],
        };
        ends(a).contains(&b) || ends(b).contains(&a) || {
            let (x, y) = (ends(a), ends(b));
            !x.is_empty() && x.iter().any(|node| y.contains(node))
        }
    }

    /// Owners of each item: the routed nets whose region holds it, less those that a fixed shape shuts out; and
    /// the choices that a fixed shape of another net rules out.
    fn prune(&mut self) {
        let width = self.plan.width;
        let sides = self.sizes.sides;
        let side = |layer: Layer| match layer {
            Layer::Metal1 => sides[0],
            Layer::Metal2 | Layer::Via1 => sides[1],
            Layer::Metal3 | Layer::Via2 => sides[2],
            _ => 0,
        };
        let regions: Vec<(i64, i64)> = (0..self.nets.len()).map(|net| self.region(net)).collect();
        let band_low = self.tech.track_y(self.tech.template.tie_band_track) - self.tech.template.track_pitch / 2;
        self.owners = self
            .items
            .iter()
            .map(|item| {
                let inside = item.shapes.iter().all(|(layer, rect)| rect.x0 >= side(*layer) && rect.x1 <= width - side(*layer));
                if !inside {
                    return Vec::new();
                }
                let (x0, x1) = item.shapes.iter().fold((i64::MAX, i64::MIN), |(low, high), (_, rect)| (low.min(rect.x0), high.max(rect.x1)));
                // straps run from the band up to the VDD rail or a VDD stub
                let (y0, _) = item.shapes.iter().fold((i64::MAX, i64::MIN), |(low, high), (_, rect)| (low.min(rect.y0), high.max(rect.y1)));
                let above_band = y0 >= band_low;
                (0..self.nets.len())
                    .filter(|net| self.routed[*net] && regions[*net].0 <= x0 && x1 <= regions[*net].1 && (*net != 1 || above_band))
                    .collect()
            })
            .collect();
        self.banned = vec![false; self.choices.len()];

        // keep choices such as pin bars half a space from the sides, as items are
        for (index, choice) in self.choices.iter().enumerate() {
            if !choice.shapes.iter().all(|(layer, rect)| rect.x0 >= side(*layer) && rect.x1 <= width - side(*layer)) {
                self.banned[index] = true;
            }
        }

        // fixed shapes shut out the items and choices of other nets; one of the same net close by must be joined
        let entries = self.entries();
        let tech = self.tech;
        for fixed in entries.iter().filter(|entry| matches!(entry.owner, Owner::Fixed(_))) {
            let Owner::Fixed(net) = fixed.owner else { continue };
            for other in &entries {
                if other.layer != fixed.layer || matches!(other.owner, Owner::Fixed(_)) {
                    continue;
                }
                let space = spacing(tech, fixed.layer, &fixed.rect, &other.rect);
                if !closer(&fixed.rect, &other.rect, space) {
                    continue;
                }
                let joined = touching(&fixed.rect, &other.rect);
                let gap = between(&fixed.rect, &other.rect);
                let fillers: Vec<Owner> = if joined {
                    Vec::new()
                } else {
                    entries.iter().filter(|one| one.layer == fixed.layer && one.owner != other.owner && covers(&one.rect, &gap)).map(|one| one.owner).collect()
                };
                if fillers.iter().any(|one| matches!(one, Owner::Fixed(n) if *n == net)) {
                    continue;
                }
                match other.owner {
                    Owner::Item(index) => {
                        let keep = (joined || !fillers.is_empty()) && self.owners[index].contains(&net);
                        self.owners[index].retain(|one| *one == net && keep);
                        if keep && !joined {
                            self.notches.push((index, net, fillers));
                        }
                    }
                    Owner::Choice(index) => {
                        if self.choices[index].net != net || (!joined && fillers.is_empty()) {
                            self.banned[index] = true;
                        } else if !joined {
                            self.notches.push((usize::MAX - index, net, fillers));
                        }
                    }
                    Owner::Fixed(_) => {}
                }
            }
        }

        self.owners_of_both_ends();
    }

    /// A wire or via belongs only to a net that owns both its ends.
    fn owners_of_both_ends(&mut self) {
        for index in 0..self.items.len() {
            let ends = match self.items[index].kind {
                Kind::Node { .. } => continue,
                Kind::Edge { from, to, .. } => [from, to],
                Kind::Via { lower, upper } => [lower, upper],
            };
            let common: Vec<usize> = self.owners[index].iter().copied().filter(|net| ends.iter().all(|end| self.owners[*end].contains(net))).collect();
            self.owners[index] = common;
        }
    }

    /// Route every signal net by negotiated congestion (the guide) on the model's own grid, and take its routing,
    /// with band contacts reserved before it, as the hint of the model. A round that the guide finds clean is
    /// judged against every constraint of the whole model, and the resources of each constraint that its hint
    /// breaks count as contested, so a guide that ends uncontested gives a hint that keeps every constraint.
    fn guide(&mut self) {
        let count = self.items.len();
        let bands = self.reserve_bands();
        let metal1_nodes: Vec<usize> = (0..count).filter(|index| self.stands(Level::Metal1, *index)).collect();
        let reach = |rects: &[Rect]| -> Vec<usize> {
            metal1_nodes.iter().copied().filter(|node| rects.iter().any(|rect| touching(rect, &self.items[*node].shapes[0].1))).collect()
        };
        let metal1_of = |choice: usize| -> Vec<Rect> {
            self.choices[choice].shapes.iter().filter(|(layer, _)| *layer == Layer::Metal1).map(|(_, rect)| *rect).collect()
        };
        // a choice is the guide's resource count + its number, and an access point of a pin comes after the
        // choices: (net, x, track) with the resources that block it, of other nets and of any net
        let mut nets: Vec<guide::Net> = Vec::new();
        let first_point = count + self.choices.len();
        let mut points: BTreeMap<(usize, i64, i64), usize> = BTreeMap::new();
        let mut blockers: Vec<(Vec<usize>, Vec<usize>)> = Vec::new();
        let mut point = |net: usize, x: i64, track: i64| -> Option<usize> {
            if let Some(found) = points.get(&(net, x, track)) {
                return Some(*found);
            }
            let found = self.point_blockers(net, x, track)?;
            let index = first_point + blockers.len();
            blockers.push(found);
            points.insert((net, x, track), index);
            Some(index)
        };
        for net in 2..self.nets.len() {
            if !self.routed[net] {
                continue;
            }
            let mut terminals: Vec<Vec<guide::Place>> = Vec::new();
            let mut lacking: BTreeMap<usize, BTreeSet<usize>> = BTreeMap::new();
            for (number, terminal) in self.terminals.iter().enumerate() {
                if terminal.net != net || terminal.band.is_some() {
                    continue;
                }
                // the fixed metal joins its nodes; each choice joins its own and the fixed metal's
                let fixed = reach(&terminal.fixed);
                for piece in &terminal.fixed {
                    self.lacking_links(net, piece, &mut lacking);
                }
                // a terminal with choices takes exactly one of them, as the model does
                let mut places: Vec<guide::Place> = Vec::new();
                if !fixed.is_empty() && terminal.choices.is_empty() {
                    places.push(guide::Place { nodes: fixed.clone(), resource: None, points: 0, covers: Vec::new(), steps: Vec::new() });
                }
                for choice in terminal.choices.iter().filter(|choice| !self.banned[**choice]) {
                    let own = reach(&metal1_of(*choice));
                    if matches!(self.choices[*choice].kind, ChoiceKind::Pad { .. }) {
                        for piece in metal1_of(*choice) {
                            self.lacking_links(net, &piece, &mut lacking);
                        }
                    }
                    let mut nodes = own;
                    nodes.extend(fixed.iter().copied());
                    places.push(guide::Place { nodes, resource: Some(count + choice), points: 0, covers: Vec::new(), steps: Vec::new() });
                }
                if Some(number) == self.root[net] {
                    terminals.insert(0, places);
                } else {
                    terminals.push(places);
                }
            }
            // a pin keeps access points on the site boundaries (DR14): its fixed metal gives some, each place those
            // of its own Metal1, and a Metal1 step from the place, along a track or across, gives more
            let mut fixed_points: Vec<usize> = Vec::new();
            let access = if self.pins.contains(&net) {
                let fixed_spots: BTreeSet<(i64, i64)> = self.terminals.iter().filter(|one| one.net == net).flat_map(|one| self.boundary_spots(&one.fixed)).collect();
                fixed_points = fixed_spots.iter().filter_map(|(x, track)| point(net, *x, *track)).collect();
                let fixed_rects: Vec<Rect> = self.fixed.iter().filter(|(layer, _, owner)| *layer == Layer::Metal1 && *owner == net).map(|(_, rect, _)| *rect).collect();
                for places in &mut terminals {
                    for place in places.iter_mut() {
                        let own = match place.resource {
                            Some(resource) => metal1_of(resource - count),
                            None => Vec::new(),
                        };
                        let base = self.boundary_spots(&own);
                        place.covers = base.iter().filter(|spot| !fixed_spots.contains(spot)).filter_map(|(x, track)| point(net, *x, *track)).collect();
                        let mut steps: Vec<(Vec<usize>, usize)> = Vec::new();
                        // the model counts a point under a Metal1 item of the net that touches the place's metal
                        let mut metal = fixed_rects.clone();
                        metal.extend(own.iter().copied());
                        let touches = |rect: &Rect| metal.iter().any(|one| touching(one, rect));
                        for node in place.nodes.clone() {
                            // the node on the place's metal may reach a boundary point of its own
                            let spots = self.boundary_spots(&[self.items[node].shapes[0].1]);
                            let added: Vec<usize> = spots.iter().filter(|spot| !base.contains(spot) && !fixed_spots.contains(spot)).filter_map(|(x, track)| point(net, *x, *track)).collect();
                            if !added.is_empty() && self.owners[node].contains(&net) {
                                let mut step = vec![node];
                                step.extend(added.iter().copied());
                                steps.push((step, added.len()));
                            }
                            for index in &self.incident[node] {
                                let Kind::Edge { from, to, .. } = self.items[*index].kind else { continue };
                                if self.items[*index].shapes[0].0 != Layer::Metal1 || !self.owners[*index].contains(&net) {
                                    continue;
                                }
                                let far = if from == node { to } else { from };
                                let rects: Vec<Rect> = [self.items[*index].shapes[0].1, self.items[far].shapes[0].1].into_iter().filter(|rect| touches(rect)).collect();
                                let spots = self.boundary_spots(&rects);
                                let added: Vec<usize> = spots.iter().filter(|spot| !base.contains(spot) && !fixed_spots.contains(spot)).filter_map(|(x, track)| point(net, *x, *track)).collect();
                                if !added.is_empty() && self.owners[far].contains(&net) && self.owners[node].contains(&net) {
                                    let mut step = vec![node, *index, far];
                                    step.extend(added.iter().copied());
                                    steps.push((step, added.len()));
                                }
                            }
                        }
                        place.points = place.covers.len() + steps.iter().map(|(_, added)| added).sum::<usize>();
                        place.steps = steps;
                    }
                }
                (ACCESS_POINTS as usize).saturating_sub(fixed_points.len())
            } else {
                0
            };
            // Via1 landings off the net's fixed metal, with the Metal1 wires that give them their area
            let mut landings: BTreeMap<usize, BTreeSet<usize>> = BTreeMap::new();
            for (index, item) in self.items.iter().enumerate() {
                let Kind::Via { lower, .. } = item.kind else { continue };
                if !self.stands(Level::Metal1, lower) || !self.owners[index].contains(&net) {
                    continue;
                }
                let node_rect = self.items[lower].shapes[0].1;
                if self.fixed.iter().any(|(layer, rect, owner)| *layer == Layer::Metal1 && *owner == net && touching(rect, &node_rect)) {
                    continue;
                }
                let landing = item.shapes[1].1;
                let wires: BTreeSet<usize> = (0..count)
                    .filter(|edge| matches!(self.items[*edge].kind, Kind::Edge { from, to, .. } if (from == lower || to == lower) && self.items[*edge].shapes[0].0 == Layer::Metal1))
                    .filter(|edge| self.owners[*edge].contains(&net))
                    .filter(|edge| {
                        let rect = self.items[*edge].shapes[0].1;
                        area(&rect) - overlap_area(&rect, &landing) >= self.sizes.landing_deficit
                    })
                    .collect();
                landings.insert(index, wires);
            }
            // items and pads near the net's fixed metal, each with the resources that fill the notch
            let needs: Vec<(usize, Vec<usize>)> = self
                .notches
                .iter()
                .filter(|(_, one, _)| *one == net)
                .map(|(at, _, fillers)| {
                    let resource = if *at >= count { count + (usize::MAX - at) } else { *at };
                    let fillers = fillers
                        .iter()
                        .filter_map(|owner| match owner {
                            Owner::Item(index) => Some(*index),
                            Owner::Choice(index) => Some(count + index),
                            Owner::Fixed(_) => None,
                        })
                        .collect();
                    (resource, fillers)
                })
                .collect();
            nets.push(guide::Net { net, terminals, lacking, access, landings, needs, fixed_points });
        }

        // resources that two nets may not share: the model's spacing between items and choices, less items that
        // meet at a node
        let total = count + self.choices.len();
        let mut conflicts: Vec<Vec<usize>> = vec![Vec::new(); total];
        let mut notches: Vec<Vec<(usize, Vec<usize>)>> = vec![Vec::new(); total];
        let mut by_layer: BTreeMap<Layer, Vec<(Rect, usize)>> = BTreeMap::new();
        for (index, item) in self.items.iter().enumerate() {
            for (layer, rect) in &item.shapes {
                by_layer.entry(*layer).or_default().push((*rect, index));
            }
        }
        for (index, choice) in self.choices.iter().enumerate() {
            if self.banned[index] || matches!(choice.kind, ChoiceKind::Band { .. }) {
                continue;
            }
            for (layer, rect) in &choice.shapes {
                by_layer.entry(*layer).or_default().push((*rect, count + index));
            }
        }

        for (layer, list) in &mut by_layer {
            list.sort_by_key(|(rect, _)| rect.x0);
            let widest = list.iter().map(|(rect, _)| rect.width()).max().unwrap_or(0);
            for (i, (a, x)) in list.iter().enumerate() {
                for (b, y) in &list[i + 1..] {
                    if b.x0 - a.x1 > 300 && b.x0 - a.x0 > widest + 300 {
                        break;
                    }
                    if x == y || (*x < count && *y < count && self.incident(*x, *y)) || !closer(a, b, spacing(self.tech, *layer, a, b)) {
                        continue;
                    }
                    conflicts[*x].push(*y);
                    conflicts[*y].push(*x);
                    // two cuts keep their spacing whatever their nets, and the poly of two pads keeps Gat.b unless
                    // it touches, with no filler
                    let cut = matches!(layer, Layer::Via1 | Layer::Via2 | Layer::Cont);
                    if cut || (!touching(a, b) && !self.shapes_touch(*x, *y, count)) {
                        let fillers: Vec<usize> = if cut || *layer == Layer::GatPoly {
                            Vec::new()
                        } else {
                            let gap = between(a, b);
                            list.iter().filter(|(one, z)| z != x && z != y && covers(one, &gap)).map(|(_, z)| *z).collect()
                        };
                        notches[*x].push((*y, fillers.clone()));
                        notches[*y].push((*x, fillers));
                    }
                }
            }
        }
        for list in &mut conflicts {
            list.sort_unstable();
            list.dedup();
        }
        let links: Vec<(usize, usize, usize)> = (0..count)
            .filter_map(|index| match self.items[index].kind {
                Kind::Edge { from, to, .. } => Some((from, to, index)),
                Kind::Via { lower, upper } => Some((lower, upper, index)),
                Kind::Node { .. } => None,
            })
            .collect();
        let mut cost: Vec<i64> = self.items.iter().map(|item| item.cost).collect();
        cost.extend(self.choices.iter().map(|_| GUIDE_CHOICE_COST));
        let mut owners = self.owners.clone();
        owners.extend(self.choices.iter().enumerate().map(|(index, choice)| if self.banned[index] { Vec::new() } else { vec![choice.net] }));
        // an item near a fixed shape of its net that no filler of that net can join is of no use to the net
        for (at, net, fillers) in &self.notches {
            let fillable = fillers.iter().any(|owner| match owner {
                Owner::Item(index) => self.owners[*index].contains(net),
                Owner::Choice(index) => !self.banned[*index] && self.choices[*index].net == *net,
                Owner::Fixed(one) => one == net,
            });
            if !fillable {
                let resource = if *at >= count { count + (usize::MAX - at) } else { *at };
                owners[resource].retain(|one| one != net);
            }
        }
        // one group of each input, the one with the most pad places on its pin's track, keeps its pad there, as
        // the model needs a pad of the input on that track and no more
        for (net, track) in &self.inputs {
            let on_track = |group: usize| {
                self.choices.iter().enumerate().filter(|(index, one)| !self.banned[*index] && matches!(one.kind, ChoiceKind::Pad { group: g, track: t, .. } if g == group && t == *track)).count()
            };
            let groups: BTreeSet<usize> = self.choices.iter().filter(|one| one.net == *net).filter_map(|one| match one.kind {
                ChoiceKind::Pad { group, .. } => Some(group),
                _ => None,
            }).collect();
            let Some(held) = groups.iter().copied().filter(|group| on_track(*group) > 0).max_by_key(|group| (on_track(*group), std::cmp::Reverse(*group))) else { continue };
            for (index, choice) in self.choices.iter().enumerate() {
                if matches!(choice.kind, ChoiceKind::Pad { group, track: at, .. } if group == held && at != *track) {
                    owners[count + index].clear();
                }
            }
        }
        let mut moves: Vec<guide::Move> = self
            .items
            .iter()
            .map(|item| match item.kind {
                Kind::Edge { from, to, vertical } if !self.stands(Level::Metal1, from) => {
                    if vertical {
                        guide::Move::Across
                    } else {
                        let x = |node: usize| match self.items[node].kind {
                            Kind::Node { column, .. } => self.columns[column],
                            _ => unreachable!(),
                        };
                        guide::Move::Along((x(to) - x(from)).abs())
                    }
                }
                Kind::Via { lower, upper } if self.stands(Level::Metal1, lower) => guide::Move::Via { upper },
                Kind::Via { .. } => guide::Move::Across,
                _ => guide::Move::Lower,
            })
            .chain(self.choices.iter().map(|_| guide::Move::Lower))
            .collect();
        // nothing of a signal net comes near a reserved band contact
        for band in &bands {
            for (layer, rect) in &self.choices[*band].shapes {
                for (shape, resource) in by_layer.get(layer).into_iter().flatten() {
                    if closer(rect, shape, spacing(self.tech, *layer, rect, shape)) {
                        owners[*resource].clear();
                    }
                }
            }
        }
        // access points: others' blockers conflict, the pin's own Metal2 and Via1 near its landing make a notch
        let owner_of_point: BTreeMap<usize, usize> = points.iter().map(|((net, _, _), index)| (*index, *net)).collect();
        for (offset, (others, any)) in blockers.iter().enumerate() {
            let index = first_point + offset;
            cost.push(1);
            // a reserved band contact blocks a point for good
            let banded = others.iter().chain(any).any(|blocker| bands.iter().any(|band| count + band == *blocker));
            owners.push(if banded { Vec::new() } else { vec![owner_of_point[&index]] });
            moves.push(guide::Move::Lower);
            conflicts.push(Vec::new());
            notches.push(Vec::new());
            for blocker in others.iter().chain(any) {
                conflicts[index].push(*blocker);
                conflicts[*blocker].push(index);
            }
            for blocker in any {
                notches[index].push((*blocker, Vec::new()));
                notches[*blocker].push((index, Vec::new()));
            }
        }
        for list in &mut conflicts {
            list.sort_unstable();
            list.dedup();
        }
        let graph = guide::Graph { cost, links, owners, conflicts, notches, moves, run: self.sizes.run2, first_point };

        // judge each clean round against the whole model: the resources of each broken constraint, or every
        // resource of the nets that it names where it holds none, are contested
        let order: Vec<usize> = nets.iter().map(|one| one.net).collect();
        let mut resources: BTreeMap<String, usize> = BTreeMap::new();
        for (index, item) in self.items.iter().enumerate() {
            for net in &self.owners[index] {
                resources.insert(format!("{}__{}", item.name, symbol(&self.nets[*net])), index);
            }
        }
        for (index, choice) in self.choices.iter().enumerate() {
            resources.insert(choice.name.clone(), count + index);
        }
        let symbols: BTreeMap<String, usize> = (0..self.nets.len()).map(|net| (symbol(&self.nets[net]), net)).collect();
        // access points by the names of their variables in the model
        let point_names: BTreeMap<String, (usize, usize)> = points.iter().map(|((net, x, track), index)| (format!("access_{}_{x}_{track}", symbol(&self.nets[*net])), (*index, *net))).collect();
        let mut judge = |used: &[BTreeSet<usize>]| -> (usize, Vec<usize>) {
            let (items, choices) = self.hint_sets(&order, used, &bands);
            let model = self.build(&items, &choices, None);
            let broken = model.broken().expect("the guide's hint gives every variable a value");
            let mut contested: BTreeSet<usize> = BTreeSet::new();
            let broken_count = broken.len();
            for index in broken {
                let (name, vars) = model.constraint(index);
                let mut held: Vec<usize> = vars.iter().filter(|var| model.hinted(**var) == Some(1)).filter_map(|var| resources.get(model.name(*var)).copied()).collect();
                // a pin short of access points contests each point that it holds and does not get, with its blockers
                if name.starts_with("access ") {
                    for var in vars.iter().filter(|var| model.hinted(**var) == Some(0)) {
                        let Some((point, net)) = point_names.get(model.name(*var)) else { continue };
                        let Some(mine) = order.iter().position(|one| one == net) else { continue };
                        if !used[mine].contains(point) {
                            continue;
                        }
                        held.push(*point);
                        let (others, any) = &blockers[*point - first_point];
                        let by_others = |blocker: &usize| used.iter().enumerate().any(|(at, set)| at != mine && set.contains(blocker));
                        held.extend(others.iter().copied().filter(by_others));
                        held.extend(any.iter().copied().filter(|blocker| used.iter().any(|set| set.contains(blocker))));
                    }
                }
                if held.is_empty() {
                    let named = name.split_whitespace().nth(1).unwrap_or("");
                    for net in named.split(',').filter_map(|one| symbols.get(one)) {
                        if let Some(at) = order.iter().position(|one| one == net) {
                            contested.extend(used[at].iter().copied());
                        }
                    }
                } else {
                    contested.extend(held);
                }
            }
            (broken_count, contested.into_iter().collect())
        };
        let found = guide::route(&graph, &nets, guide::SETTINGS, &mut judge);
        self.guided = Some((found.clashes, found.unreached, found.rounds));
        let used: Vec<BTreeSet<usize>> = found.used.iter().map(|(_, set)| set.clone()).collect();
        let (items, choices) = self.hint_sets(&order, &used, &bands);
        self.guide = items;
        self.guide_choices = choices;
    }

    /// The hint's items by net and its choices: the guide's resources of each net, and the reserved band contacts.
    fn hint_sets(&self, order: &[usize], used: &[BTreeSet<usize>], bands: &[usize]) -> (BTreeSet<(usize, usize)>, BTreeSet<usize>) {
        let count = self.items.len();
        let mut items = BTreeSet::new();
        let mut choices: BTreeSet<usize> = bands.iter().copied().collect();
        for (net, set) in order.iter().zip(used) {
            for index in set {
                if *index < count {
                    items.insert((*index, *net));
                } else if *index < count + self.choices.len() {
                    choices.insert(*index - count);
                }
            }
        }
        (items, choices)
    }

    /// Band contacts for LU.d, chosen before the guide among the places that no fixed shape rules out: from the
    /// left, the place within reach that the fewest pads and items come near, the rightmost of equals, until the
    /// right side is within reach.
    fn reserve_bands(&self) -> Vec<usize> {
        let lu = self.tech.rules.lu_d;
        let width = self.plan.width;
        let places: Vec<(i64, usize)> = self
            .choices
            .iter()
            .enumerate()
            .filter_map(|(index, choice)| match choice.kind {
                ChoiceKind::Band { x } if !self.banned[index] => Some((x, index)),
                _ => None,
            })
            .collect();
        let crowding = |band: usize| -> usize {
            let mut found = 0;
            for (layer, rect) in &self.choices[band].shapes {
                for (index, item) in self.items.iter().enumerate() {
                    if !self.owners[index].is_empty() && item.shapes.iter().any(|(one, shape)| one == layer && closer(rect, shape, spacing(self.tech, *layer, rect, shape))) {
                        found += 1;
                    }
                }
                for (index, choice) in self.choices.iter().enumerate() {
                    if index != band && !self.banned[index] && !matches!(choice.kind, ChoiceKind::Band { .. }) && choice.shapes.iter().any(|(one, shape)| one == layer && closer(rect, shape, spacing(self.tech, *layer, rect, shape))) {
                        found += 10;
                    }
                }
            }
            found
        };
        let crowding: BTreeMap<usize, usize> = places.iter().map(|(_, band)| (*band, crowding(*band))).collect();
        let mut chosen: Vec<(i64, usize)> = Vec::new();
        let mut reach = lu;
        loop {
            let after = chosen.last().map_or(i64::MIN, |last| last.0);
            let clear = |band: usize| chosen.last().is_none_or(|last| {
                let contact = |one: usize| self.choices[one].shapes.iter().find(|(layer, _)| *layer == Layer::Cont).unwrap().1;
                !closer(&contact(last.1), &contact(band), self.tech.rules.cnt_b)
            });
            let window: Vec<&(i64, usize)> = places.iter().filter(|(x, band)| *x > after && *x <= reach && clear(*band)).collect();
            // prefer a place that also reaches the right side
            let finishing: Vec<&&(i64, usize)> = window.iter().filter(|(x, _)| width - x <= lu).collect();
            let pick = if finishing.is_empty() {
                window.iter().min_by_key(|(x, band)| (crowding[band], -x)).copied()
            } else {
                finishing.iter().min_by_key(|(x, band)| (crowding[band], -x)).map(|one| **one)
            };
            let Some(pick) = pick else { return chosen.iter().map(|(_, band)| *band).collect() };
            chosen.push(*pick);
            if width - pick.0 <= lu {
                return chosen.iter().map(|(_, band)| *band).collect();
            }
            reach = pick.0 + 2 * lu;
        }
    }

    /// For the guide: the resources that block an access point of a pin at a site boundary on a track, those of
    /// other nets near its Via1 landing on Metal1 and those of any net near its Metal2 landing or cut; None where
    /// a fixed shape blocks it. The landing, upright or lying, is the one that fewer resources block.
    fn point_blockers(&self, net: usize, x: i64, track: i64) -> Option<(Vec<usize>, Vec<usize>)> {
        let tech = self.tech;
        let r = &tech.rules;
        let y = track * tech.template.track_pitch;
        let cut = Rect::centred(x, y, self.sizes.via1, self.sizes.via1);
        let metal2 = Rect::centred(x, y, r.v1_a + 2 * r.m2_c, r.v1_a + 2 * r.m2_c1);
        let near2 = |layer: Layer, rect: &Rect| match layer {
            Layer::Metal2 => closer(&metal2, rect, spacing(tech, Layer::Metal2, &metal2, rect)),
            Layer::Via1 => closer(&cut, rect, r.v1_b),
            _ => false,
        };
        if self.fixed.iter().any(|(layer, rect, _)| near2(*layer, rect)) {
            return None;
        }
        let any: Vec<usize> = (0..self.items.len()).filter(|index| !self.owners[*index].is_empty() && self.items[*index].shapes.iter().any(|(layer, rect)| near2(*layer, rect))).collect();
        let count = self.items.len();
        let mut best: Option<Vec<usize>> = None;
        for landing in [Rect::centred(x, y, self.sizes.landing1.0, self.sizes.landing1.1), Rect::centred(x, y, self.sizes.landing1.1, self.sizes.landing1.0)] {
            let near1 = |rect: &Rect| closer(&landing, rect, spacing(tech, Layer::Metal1, &landing, rect));
            if self.fixed.iter().any(|(layer, rect, owner)| *layer == Layer::Metal1 && *owner != net && near1(rect)) {
                continue;
            }
            let mut others: Vec<usize> = (0..count)
                .filter(|index| self.owners[*index].iter().any(|one| *one != net) && self.items[*index].shapes.iter().any(|(layer, rect)| *layer == Layer::Metal1 && near1(rect)))
                .collect();
            others.extend((0..self.choices.len()).filter(|index| !self.banned[*index] && self.choices[*index].net != net && self.choices[*index].shapes.iter().any(|(layer, rect)| *layer == Layer::Metal1 && near1(rect))).map(|index| count + index));
            if best.as_ref().is_none_or(|one| others.len() < one.len()) {
                best = Some(others);
            }
        }
        best.map(|others| (others, any))
    }

    /// For the guide: site-boundary points, as x and track, on a signal track that Metal1 shapes cover.
    fn boundary_spots(&self, rects: &[Rect]) -> BTreeSet<(i64, i64)> {
        let t = &self.tech.template;
        let mut found = BTreeSet::new();
        for rect in rects {
            for k in 1..self.plan.width / t.site_width {
                let x = k * t.site_width;
                for track in 1..t.height / t.track_pitch {
                    let y = track * t.track_pitch;
                    if rect.x0 <= x && x <= rect.x1 && rect.y0 <= y && y <= rect.y1 {
                        found.insert((x, track));
                    }
                }
            }
        }
        found
    }

    /// Whether any shape of one resource of the guide touches a shape of the other on one layer.
    fn shapes_touch(&self, x: usize, y: usize, count: usize) -> bool {
        let shapes = |one: usize| if one < count { &self.items[one].shapes } else { &self.choices[one - count].shapes };
        shapes(x).iter().any(|(la, a)| shapes(y).iter().any(|(lb, b)| la == lb && touching(a, b)))
    }

    /// For the guide: where a piece of a net's Metal1 lacks area for M1.d, each node on it may be left only by a
    /// Metal1 wire of the net that adds what the piece lacks, as the model's area constraint counts it.
    fn lacking_links(&self, net: usize, piece: &Rect, lacking: &mut BTreeMap<usize, BTreeSet<usize>>) {
        let short = self.tech.rules.m1_d - area(piece);
        if short <= 0 {
            return;
        }
        for (node, item) in self.items.iter().enumerate() {
            if !self.stands(Level::Metal1, node) || !touching(piece, &item.shapes[0].1) {
                continue;
            }
            let links = lacking.entry(node).or_default();
            for (index, edge) in self.items.iter().enumerate() {
                let Kind::Edge { from, to, .. } = edge.kind else { continue };
                if (from == node || to == node) && edge.shapes[0].0 == Layer::Metal1 && self.owners[index].contains(&net) {
                    let rect = edge.shapes[0].1;
                    if area(&rect) - overlap_area(&rect, piece) >= short {
                        links.insert(index);
                    }
                }
            }
        }
    }

    fn stands(&self, level: Level, item: usize) -> bool {
        matches!(self.items[item].kind, Kind::Node { level: one, .. } if one == level)
    }

    /// The model in CP-SAT's text format, with the variables that the drawing reads back.
    pub fn model(&self) -> Model {
        self.build(&self.guide, &self.guide_choices, None)
    }

    /// The model with a hint of these items by net and these choices; a net outside `free`, where a repair
    /// gives it, is held to the hint.
    fn build(&self, guide: &BTreeSet<(usize, usize)>, guide_choices: &BTreeSet<usize>, free: Option<&BTreeSet<usize>>) -> Model {
        let tech = self.tech;
        let kept = |net: usize| free.is_some_and(|free| !free.contains(&net));
        let mut model = Model::new(&format!(
            "track model of {}: Metal1, Metal2{} on a grid of {} columns; lengths in nm",
            self.cell,
            if self.metal3 { " and Metal3" } else { "" },
            self.columns.len()
        ));
        model.accept_feasible();
        model.require_names();
        let nets = &self.nets;

        // usage of each item by each net, and by any, hinted by the guide; a net that a repair keeps is fixed
        let mut usage: Vec<BTreeMap<usize, Var>> = vec![BTreeMap::new(); self.items.len()];
        let mut used: Vec<Option<Lit>> = vec![None; self.items.len()];
        for (index, item) in self.items.iter().enumerate() {
            for net in &self.owners[index] {
                let var = model.boolean(&format!("{}__{}", item.name, symbol(&nets[*net])));
                let value = guide.contains(&(index, *net)) as i64;
                model.hint(var, value);
                if kept(*net) {
                    model.fix(var, value);
                }
                usage[index].insert(*net, var);
            }
            used[index] = match usage[index].len() {
                0 => None,
                1 => Some(usage[index].values().next().unwrap().lit()),
                _ => {
                    let any = model.boolean(&format!("used_{}", item.name));
                    model.hint(any, self.owners[index].iter().any(|net| guide.contains(&(index, *net))) as i64);
                    let all: Vec<Var> = usage[index].values().copied().collect();
                    let hinted: Vec<usize> = self.owners[index].iter().copied().filter(|net| guide.contains(&(index, *net))).collect();
                    let owners = self.net_list(if hinted.is_empty() { self.owners[index].clone() } else { hinted }.into_iter());
                    model.at(format!("used {owners} {}", self.place(index))).equal(&[], &Expr::sum(&all).term(-1, any), 0);
                    Some(any.lit())
                }
            };
        }
        let mut chosen: Vec<Option<Lit>> = Vec::new();
        for (index, choice) in self.choices.iter().enumerate() {
            if self.banned[index] {
                chosen.push(None);
                continue;
            }
            let var = model.boolean(&choice.name);
            let value = guide_choices.contains(&index) as i64;
            model.hint(var, value);
            if kept(choice.net) {
                model.fix(var, value);
            }
            chosen.push(Some(var.lit()));
        }
        let lit_of = |owner: Owner| -> Option<Lit> {
            match owner {
                Owner::Item(index) => used[index],
                Owner::Choice(index) => chosen[index],
                Owner::Fixed(_) => None,
            }
        };
        let net_lit = |owner: Owner, net: usize| -> Option<Lit> {
            match owner {
                Owner::Item(index) => usage[index].get(&net).map(|var| var.lit()),
                Owner::Choice(index) => chosen[index].filter(|_| self.choices[index].net == net),
                Owner::Fixed(_) => None,
            }
        };
        let owners_of_any = |owner: Owner| -> Vec<usize> {
            match owner {
                Owner::Item(index) => self.owners[index].clone(),
                Owner::Choice(index) => vec![self.choices[index].net],
                Owner::Fixed(net) => vec![net],
            }
        };
        // the nets that a constraint over these owners names: those that the hint puts on them, else every net
        // that may own them
        let hinted_nets = |owner: Owner| -> Vec<usize> {
            match owner {
                Owner::Item(index) => self.owners[index].iter().copied().filter(|net| guide.contains(&(index, *net))).collect(),
                Owner::Choice(index) if guide_choices.contains(&index) => vec![self.choices[index].net],
                _ => Vec::new(),
            }
        };
        let named = |list: &[Owner]| -> String {
            let hinted: Vec<usize> = list.iter().flat_map(|owner| hinted_nets(*owner)).collect();
            if hinted.is_empty() {
                self.net_list(list.iter().flat_map(|owner| owners_of_any(*owner)))
            } else {
                self.net_list(hinted.into_iter())
            }
        };
        let owners_of = |owner: Owner| -> Vec<usize> {
            match owner {
                Owner::Item(index) => usage[index].keys().copied().collect(),
                Owner::Choice(index) => {
                    if chosen[index].is_some() {
                        vec![self.choices[index].net]
                    } else {
                        Vec::new()
                    }
                }
                Owner::Fixed(net) => vec![net],
            }
        };

        // a wire or via of a net needs its two nodes
        for (index, item) in self.items.iter().enumerate() {
            let ends = match item.kind {
                Kind::Node { .. } => continue,
                Kind::Edge { from, to, .. } => [from, to],
                Kind::Via { lower, upper } => [lower, upper],
            };
            for (net, var) in &usage[index] {
                let needed: Vec<Lit> = ends.iter().map(|end| usage[*end][net].lit()).collect();
                model.at(format!("ends {} {}", symbol(&nets[*net]), self.place(index))).all(&[var.lit()], &needed);
            }
        }

        // one choice of each kind: a pad for each group, a bar for each output
        for terminal in &self.terminals {
            if terminal.band.is_some() || terminal.choices.is_empty() {
                continue;
            }
            let list: Vec<Lit> = terminal.choices.iter().filter_map(|choice| chosen[*choice]).collect();
            let place = self.choice_place(terminal.choices[0]);
            model.at(format!("one {} {place}", symbol(&nets[terminal.net]))).exactly_one(&list);
        }
        for (net, track) in &self.inputs {
            let list: Vec<Lit> = self
                .choices
                .iter()
                .enumerate()
                .filter(|(_, choice)| choice.net == *net && matches!(choice.kind, ChoiceKind::Pad { track: at, .. } if at == *track))
                .filter_map(|(index, _)| chosen[index])
                .collect();
            model.at(format!("track {} t{track}", symbol(&nets[*net]))).any(&[], &list);
        }

        // shapes that conflict: the spacing of each layer by the true distance, and notches of one net
        let entries = self.entries();
        let mut by_layer: BTreeMap<Layer, Vec<&Entry>> = BTreeMap::new();
        for entry in &entries {
            by_layer.entry(entry.layer).or_default().push(entry);
        }
        for (layer, list) in &by_layer {
            let cut = matches!(layer, Layer::Via1 | Layer::Via2 | Layer::Cont);
            let mut sorted = list.clone();
            sorted.sort_by_key(|entry| entry.rect.x0);
            let widest = sorted.iter().map(|entry| entry.rect.width()).max().unwrap_or(0);
            for (i, a) in sorted.iter().enumerate() {
                for b in &sorted[i + 1..] {
                    if b.rect.x0 - a.rect.x1 > 300 && b.rect.x0 - a.rect.x0 > widest + 300 {
                        break;
                    }
                    if a.owner == b.owner || matches!((a.owner, b.owner), (Owner::Fixed(_), _) | (_, Owner::Fixed(_))) {
                        continue;
                    }
                    if let (Owner::Item(x), Owner::Item(y)) = (a.owner, b.owner) {
                        if self.incident(x, y) {
                            continue;
                        }
                    }
                    let space = spacing(tech, *layer, &a.rect, &b.rect);
                    if !closer(&a.rect, &b.rect, space) {
                        continue;
                    }
                    let (Some(la), Some(lb)) = (lit_of(a.owner), lit_of(b.owner)) else { continue };
                    let both = named(&[a.owner, b.owner]);
                    let name = format!("{} {both} {}", rule(tech, *layer, space), self.owner_place(a.owner));
                    if cut {
                        model.at(name).any(&[], &[la.not(), lb.not()]);
                        continue;
                    }
                    if touching(&a.rect, &b.rect) {
                        // no two nets on touching shapes
                        let (first, second) = if owners_of(a.owner).len() <= owners_of(b.owner).len() { (a, b) } else { (b, a) };
                        let others = owners_of(second.owner);
                        for net in owners_of(first.owner) {
                            if others.iter().all(|one| *one == net) {
                                continue;
                            }
                            let mine = net_lit(first.owner, net).unwrap();
                            model.at(name.clone());
                            match net_lit(second.owner, net) {
                                Some(same) => model.at_most(&[], &Expr::constant(0).add(&literal(mine), 1).add(&literal(lit_of(second.owner).unwrap()), 1).add(&literal(same), -1), 1),
                                None => model.any(&[], &[mine.not(), lit_of(second.owner).unwrap().not()]),
                            }
                        }
                    } else {
                        // a notch: close shapes of one net must be joined by a shape that covers the gap
                        let gap = between(&a.rect, &b.rect);
                        let mut fillers: Vec<Lit> = Vec::new();
                        let mut fixed = false;
                        for one in list.iter().filter(|one| covers(&one.rect, &gap) && one.owner != a.owner && one.owner != b.owner) {
                            match one.owner {
                                Owner::Fixed(_) => fixed = true,
                                owner => fillers.extend(lit_of(owner)),
                            }
                        }
                        if fixed {
                            continue;
                        }
                        let mut clause = vec![la.not(), lb.not()];
                        clause.extend(fillers);
                        model.at(name).any(&[], &clause);
                    }
                }
            }
        }

        // items and choices close to a fixed shape of their own net, joined only through a filler
        for (at, net, fillers) in &self.notches {
            let mine = if *at >= self.items.len() { chosen[usize::MAX - at] } else { usage[*at].get(net).map(|var| var.lit()) };
            let Some(mine) = mine else { continue };
            let mut clause = vec![mine.not()];
            clause.extend(fillers.iter().filter_map(|owner| net_lit(*owner, *net)));
            let (layer, place) = if *at >= self.items.len() {
                let choice = usize::MAX - at;
                (self.choices[choice].shapes.iter().find(|(layer, _)| *layer == Layer::Metal1).map_or(Layer::GatPoly, |(layer, _)| *layer), self.choice_place(choice))
            } else {
                (self.items[*at].shapes[0].0, self.place(*at))
            };
            model.at(format!("{} {} {place}", rule(tech, layer, 0), symbol(&nets[*net]))).any(&[], &clause);
        }

        // pin access: two points on the block's vertical Metal2 grid whose Via1 landings clear (DR14)
        for net in &self.pins {
            let points = self.access_points(&mut model, *net, &entries, &lit_of, &usage);
            model.at(format!("access {}", symbol(&nets[*net]))).at_least(&[], &Expr::sum(&points), ACCESS_POINTS);
        }

        // poly of pads in one row
        self.poly_rules(&mut model, &chosen);

        // connection: a flow from each net's root reaches every terminal and every node that the net uses
        self.flows(&mut model, &usage, &chosen);

        // least areas
        self.areas(&mut model, &usage, &used, &chosen);

        // tie band contacts: LU.d across the cell and across any abutment, and optional straps
        let lu = tech.rules.lu_d;
        let width = self.plan.width;
        let bands: Vec<(i64, Lit)> = self
            .choices
            .iter()
            .enumerate()
            .filter_map(|(index, choice)| match choice.kind {
                ChoiceKind::Band { x, .. } => chosen[index].map(|lit| (x, lit)),
                _ => None,
            })
            .collect();
        model.at("LU.d VDD x0".to_string()).any(&[], &bands.iter().filter(|(x, _)| *x <= lu).map(|(_, lit)| *lit).collect::<Vec<_>>());
        model.at(format!("LU.d VDD x{width}")).any(&[], &bands.iter().filter(|(x, _)| width - *x <= lu).map(|(_, lit)| *lit).collect::<Vec<_>>());
        for (x, lit) in &bands {
            if width - x <= lu {
                continue;
            }
            let next: Vec<Lit> = bands.iter().filter(|(other, _)| *other > *x && *other - *x <= 2 * lu).map(|(_, one)| *one).collect();
            model.at(format!("LU.d VDD x{x}")).any(&[*lit], &next);
        }

        // objective: wire and vias, a little for each band contact, less for each strap
        let mut objective = Expr::constant(0);
        for (index, item) in self.items.iter().enumerate() {
            if let (Some(lit), true) = (used[index], item.cost > 0) {
                let weight = if item.shapes.iter().any(|(layer, _)| *layer == Layer::Metal3) && matches!(item.kind, Kind::Edge { .. }) { 2 } else { 1 };
                objective = objective.add(&literal(lit), item.cost * weight);
            }
        }
        for (_, lit) in &bands {
            objective = objective.add(&literal(*lit), 200);
        }
        for name in self.strap_names() {
            if let Some(var) = model.find(&name) {
                objective = objective.term(-STRAP_BONUS, var);
            }
        }
        model.minimize(objective);
        model
    }

    /// A variable for each point where the block's router can drop a Via1 on the pin's Metal1 from a vertical
    /// Metal2 track: a site boundary inside the cell on a Metal1 track. A point needs Metal1 of the net on it, and
    /// a Metal1 landing, upright or lying, clear of other nets' Metal1; its Metal2 landing clears all Metal2 of the
    /// cell by M2.b, and its cut other Via1 by V1.b.
    ///
    /// A node or wire counts only where it lies on the net's fixed Metal1 or on a chosen pad or bar, because
    /// flow can run round a ring of wires that stands apart from the net, which the objective alone discouraged.
    fn access_points(
        &self,
        model: &mut Model,
        net: usize,
        entries: &[Entry],
        lit_of: &dyn Fn(Owner) -> Option<Lit>,
        usage: &[BTreeMap<usize, Var>],
    ) -> Vec<Var> {
        let tech = self.tech;
        let r = &tech.rules;
        let t = &tech.template;
        let upright = Rect::centred(0, 0, self.sizes.landing1.0, self.sizes.landing1.1);
        let lying = Rect::centred(0, 0, self.sizes.landing1.1, self.sizes.landing1.0);
        let metal2 = Rect::centred(0, 0, r.v1_a + 2 * r.m2_c, r.v1_a + 2 * r.m2_c1);
        let symbol = symbol(&self.nets[net]);
        let mut points = Vec::new();
        for k in 1..self.plan.width / t.site_width {
            let x = k * t.site_width;
            for track in 1..t.height / t.track_pitch {
                let y = track * t.track_pitch;
                let on = |rect: &Rect| rect.x0 <= x && x <= rect.x1 && rect.y0 <= y && y <= rect.y1;

                // Metal1 of the net on the point: fixed, a chosen pad or bar, or a node or wire on either of them
                let fixed = self.fixed.iter().any(|(layer, rect, owner)| *layer == Layer::Metal1 && *owner == net && on(rect));
                let mut covers: Vec<Lit> = Vec::new();
                let mut reached: Vec<(Lit, usize)> = Vec::new();
                for one in entries.iter().filter(|one| one.layer == Layer::Metal1 && on(&one.rect)) {
                    match one.owner {
                        Owner::Choice(index) if self.choices[index].net == net => covers.extend(lit_of(one.owner)),
                        Owner::Item(index) => {
                            if let Some(var) = usage[index].get(&net) {
                                reached.push((var.lit(), index));
                            }
                        }
                        _ => {}
                    }
                }
                if !fixed && covers.is_empty() && reached.is_empty() {
                    continue;
                }

                // Metal2 and Via1 of any net near the landing
                let cut = Rect::centred(x, y, self.sizes.via1, self.sizes.via1);
                let landing2 = metal2.moved(x, y);
                let mut blocked = false;
                let mut clear: Vec<Lit> = Vec::new();
                for one in entries {
                    let near = match one.layer {
                        Layer::Metal2 => closer(&landing2, &one.rect, spacing(tech, Layer::Metal2, &landing2, &one.rect)),
                        Layer::Via1 => closer(&cut, &one.rect, r.v1_b),
                        _ => false,
                    };
                    if !near {
                        continue;
                    }
                    match one.owner {
                        Owner::Fixed(_) => blocked = true,
                        owner => clear.extend(lit_of(owner).map(|lit| lit.not())),
                    }
                }
                if blocked {
                    continue;
                }

                // Metal1 of other nets near either landing
                let mut ways: Vec<(Vec<Lit>, bool)> = Vec::new();
                for shape in [upright, lying] {
                    let landing = shape.moved(x, y);
                    let mut blocked = false;
                    let mut free: Vec<Lit> = Vec::new();
                    for one in entries.iter().filter(|one| one.layer == Layer::Metal1) {
                        if !closer(&landing, &one.rect, spacing(tech, Layer::Metal1, &landing, &one.rect)) {
                            continue;
                        }
                        match one.owner {
                            Owner::Fixed(owner) if owner != net => blocked = true,
                            Owner::Fixed(_) => {}
                            Owner::Item(index) => free.extend(usage[index].iter().filter(|(other, _)| **other != net).map(|(_, var)| var.lit().not())),
                            Owner::Choice(index) => {
                                if self.choices[index].net != net {
                                    free.extend(lit_of(one.owner).map(|lit| lit.not()));
                                }
                            }
                        }
                    }
                    ways.push((free, blocked));
                }
                if ways.iter().all(|(_, blocked)| *blocked) {
                    continue;
                }

                // the point and its parts, hinted true where the hint's routing gives them
                let name = format!("access {symbol} x{x} t{track}");
                let point = model.boolean(&format!("access_{symbol}_{x}_{track}"));
                let mut covered = fixed || covers.iter().any(|lit| truth(model, *lit));
                if !fixed {
                    for (number, (lit, item)) in reached.iter().enumerate() {
                        let shapes: Vec<Rect> = self.items[*item].shapes.iter().filter(|(layer, _)| *layer == Layer::Metal1).map(|(_, rect)| *rect).collect();
                        let touches = |rect: &Rect| shapes.iter().any(|one| touching(one, rect));
                        let on_fixed = self.fixed.iter().any(|(layer, rect, owner)| *layer == Layer::Metal1 && *owner == net && touches(rect));
                        let by_choice: Vec<Lit> = self
                            .choices
                            .iter()
                            .enumerate()
                            .filter(|(_, choice)| choice.net == net && choice.shapes.iter().any(|(layer, rect)| *layer == Layer::Metal1 && touches(rect)))
                            .filter_map(|(index, _)| lit_of(Owner::Choice(index)))
                            .collect();
                        if !on_fixed && by_choice.is_empty() {
                            continue;
                        }
                        let on = truth(model, *lit) && (on_fixed || by_choice.iter().any(|one| truth(model, *one)));
                        let cover = model.boolean(&format!("access_{symbol}_{x}_{track}_on_{number}"));
                        model.hint(cover, on as i64);
                        covered |= on;
                        model.at(name.clone()).all(&[cover.lit()], &[*lit]);
                        if !on_fixed {
                            model.at(name.clone()).any(&[cover.lit()], &by_choice);
                        }
                        covers.push(cover.lit());
                    }
                    model.at(name.clone()).any(&[point.lit()], &covers);
                }
                let cleared = clear.iter().all(|lit| truth(model, *lit));
                model.at(name.clone()).all(&[point.lit()], &clear);
                let mut either = Vec::new();
                let mut landed = false;
                for (way, (free, blocked)) in ways.iter().enumerate() {
                    if *blocked {
                        continue;
                    }
                    let open = free.iter().all(|lit| truth(model, *lit));
                    let landing = model.boolean(&format!("access_{symbol}_{x}_{track}_{way}"));
                    model.hint(landing, open as i64);
                    landed |= open;
                    model.at(name.clone()).all(&[landing.lit()], free);
                    either.push(landing.lit());
                }
                model.at(name).any(&[point.lit()], &either);
                model.hint(point, (covered && cleared && landed) as i64);
                points.push(point);
            }
        }
        points
    }

    fn strap_names(&self) -> Vec<String> {
        self.terminals.iter().filter_map(|one| one.band.map(|choice| format!("strap_{}", self.choices[choice].name))).collect()
    }

    /// Bars of pads in one row keep Gat.b from the poly of other groups; the choices of one group are exclusive.
    fn poly_rules(&self, model: &mut Model, chosen: &[Option<Lit>]) {
        let gat_b = self.tech.rules.gat_b;
        let pads: Vec<(usize, usize, usize)> = self
            .choices
            .iter()
            .enumerate()
            .filter_map(|(index, choice)| match choice.kind {
                ChoiceKind::Pad { group, .. } => Some((index, group, choice.net)),
                _ => None,
            })
            .collect();
        for (i, (a, group_a, net_a)) in pads.iter().enumerate() {
            for (b, group_b, net_b) in &pads[i + 1..] {
                if group_a == group_b {
                    continue;
                }
                let (Some(la), Some(lb)) = (chosen[*a], chosen[*b]) else { continue };
                let polys = |index: usize| self.choices[index].shapes.iter().filter(|(layer, _)| *layer == Layer::GatPoly).map(|(_, rect)| *rect).collect::<Vec<_>>();
                let clash = polys(*a).iter().any(|p| {
                    polys(*b).iter().any(|q| closer(p, q, gat_b) && (net_a != net_b || !touching(p, q)) && !(net_a == net_b && touching(p, q)))
                });
                if clash {
                    let nets = self.net_list([*net_a, *net_b].into_iter());
                    model.at(format!("Gat.b {nets} {}", self.choice_place(*a))).any(&[], &[la.not(), lb.not()]);
                }
            }
        }
    }

    /// Arcs of the flow graph of a net: (from, to, literal that allows it), where a terminal is numbered after the
    /// items; None allows it always.
    fn arcs(&self, net: usize, usage: &[BTreeMap<usize, Var>], chosen: &[Option<Lit>]) -> Vec<(usize, usize, Option<Lit>, Option<usize>)> {
        let count = self.items.len();
        let mut found = Vec::new();
        for (index, item) in self.items.iter().enumerate() {
            let Some(var) = usage[index].get(&net) else { continue };
            match item.kind {
                Kind::Edge { from, to, .. } => found.push((from, to, Some(var.lit()), Some(index))),
                Kind::Via { lower, upper } => found.push((lower, upper, Some(var.lit()), Some(index))),
                Kind::Node { .. } => {}
            }
        }
        let metal1_nodes: Vec<usize> = (0..count).filter(|index| self.stands(Level::Metal1, *index) && usage[*index].contains_key(&net)).collect();
        for (number, terminal) in self.terminals.iter().enumerate() {
            if terminal.net != net {
                continue;
            }
            let node = count + number;
            for rect in &terminal.fixed {
                for index in &metal1_nodes {
                    if touching(rect, &self.items[*index].shapes[0].1) {
                        found.push((node, *index, None, None));
                    }
                }
            }
            for choice in &terminal.choices {
                let Some(lit) = chosen[*choice] else { continue };
                for (layer, rect) in &self.choices[*choice].shapes {
                    if *layer != Layer::Metal1 {
                        continue;
                    }
                    for index in &metal1_nodes {
                        if touching(rect, &self.items[*index].shapes[0].1) {
                            found.push((node, *index, Some(lit), None));
                        }
                    }
                }
            }
        }
        // the supplies' root: the rail and the stubs
        if net == 1 {
            let root = count + self.terminals.len();
            for (layer, rect, owner) in &self.fixed {
                if *owner != 1 || *layer != Layer::Metal1 {
                    continue;
                }
                for index in &metal1_nodes {
                    if touching(rect, &self.items[*index].shapes[0].1) {
                        found.push((root, *index, None, None));
                    }
                }
            }
        }
        found
    }

    /// What lets a wire carry no flow: None for a Metal2 or Metal3 wire along a track, which a leaf's via ties to
    /// its net, and for a Metal1 wire on a fixed shape of the net; else the via or pad at either end that it adds
    /// Metal1 to. A via and any other wire must carry flow, so that no piece of a net stands apart.
    fn excuses(&self, item: usize, net: usize, usage: &[BTreeMap<usize, Var>], chosen: &[Option<Lit>]) -> Option<Vec<Lit>> {
        let Kind::Edge { from, to, vertical } = self.items[item].kind else { return Some(Vec::new()) };
        if !self.stands(Level::Metal1, from) {
            return if vertical { Some(Vec::new()) } else { None };
        }
        let mut found = Vec::new();
        for end in [from, to] {
            let rect = self.items[end].shapes[0].1;
            if self.fixed.iter().any(|(layer, fixed, owner)| *layer == Layer::Metal1 && *owner == net && touching(fixed, &rect)) {
                return None;
            }
            for index in &self.incident[end] {
                if matches!(self.items[*index].kind, Kind::Via { lower, .. } if lower == end) {
                    found.extend(usage[*index].get(&net).map(|var| var.lit()));
                }
            }
            for (index, choice) in self.choices.iter().enumerate() {
                if choice.net == net && matches!(choice.kind, ChoiceKind::Pad { .. }) && self.choice_nodes[index].contains(&end) {
                    found.extend(chosen[index]);
                }
            }
        }
        Some(found)
    }

    fn flows(&self, model: &mut Model, usage: &[BTreeMap<usize, Var>], chosen: &[Option<Lit>]) {
        let count = self.items.len();
        for net in 0..self.nets.len() {
            if !self.routed[net] {
                continue;
            }
            let arcs = self.arcs(net, usage, chosen);
            let nodes: Vec<usize> = (0..count).filter(|index| matches!(self.items[*index].kind, Kind::Node { .. }) && usage[*index].contains_key(&net)).collect();
            let own: Vec<usize> = (0..self.terminals.len()).filter(|number| self.terminals[*number].net == net).collect();
            let most = (own.len() as i64 - 1).max(1);
            let symbol = symbol(&self.nets[net]);
            let hinted = self.hinted_flows(model, net, &arcs, usage, &own);
            let mut balance: BTreeMap<usize, Expr> = BTreeMap::new();
            for (number, (from, to, lit, item)) in arcs.iter().enumerate() {
                let name = format!("flow {symbol} {}", self.place(if *from < count { *from } else { *to }));
                let (entering, leaving) = match item {
                    // a wire or via carries flow either way, and some unless it only adds metal beside its net
                    Some(item) => {
                        let ahead = model.int(&format!("flow_{symbol}_{number}"), 0, most);
                        let back = model.int(&format!("back_{symbol}_{number}"), 0, most);
                        let on = usage[*item][&net];
                        // one way only, so that no wire carries flow round in a loop
                        let way = model.boolean(&format!("way_{symbol}_{number}"));
                        model.hint(ahead, hinted[number].max(0));
                        model.hint(back, (-hinted[number]).max(0));
                        model.hint(way, (hinted[number] >= 0) as i64);
                        model.at(name.clone()).at_most(&[], &Expr::var(ahead).term(-most, on), 0);
                        model.at(name.clone()).at_most(&[], &Expr::var(back).term(-most, on), 0);
                        model.at(name.clone()).at_most(&[], &Expr::var(ahead).term(-most, way), 0);
                        model.at(name.clone()).at_most(&[], &Expr::var(back).term(most, way), most);
                        if let Some(excuses) = self.excuses(*item, net, usage, chosen) {
                            let mut sum = Expr::var(ahead).term(1, back).term(-1, on);
                            for excuse in excuses {
                                sum = sum.add(&literal(excuse), 1);
                            }
                            model.at(format!("loose {symbol} {}", self.place(*item))).at_least(&[], &sum, 0);
                        }
                        (Expr::var(ahead).term(-1, back), Expr::var(ahead).term(-1, back))
                    }
                    None => {
                        let flow = model.int(&format!("flow_{symbol}_{number}"), -most, most);
                        model.hint(flow, hinted[number]);
                        // an arc from a terminal carries flow only into a node that the net uses
                        let mut gates: Vec<Lit> = lit.iter().copied().collect();
                        gates.push(usage[*to][&net].lit());
                        for gate in gates {
                            model.at(name.clone()).at_most(&[], &Expr::var(flow).add(&literal(gate), -most), 0);
                            model.at(name.clone()).at_least(&[], &Expr::var(flow).add(&literal(gate), most), 0);
                        }
                        (Expr::var(flow), Expr::var(flow))
                    }
                };
                let entry = balance.entry(*to).or_default();
                *entry = entry.clone().add(&entering, 1);
                let entry = balance.entry(*from).or_default();
                *entry = entry.clone().add(&leaving, -1);
            }
            // flow passes through the nodes; every terminal but the root takes one unit, a band contact one if it
            // is strapped
            for index in &nodes {
                let sum = balance.remove(index).unwrap_or_default();
                model.at(format!("flow {symbol} {}", self.place(*index))).equal(&[], &sum, 0);
            }

            // a node that the net uses has a wire, a via or a terminal of the net
            let mut touches: BTreeMap<usize, Expr> = BTreeMap::new();
            let mut anchored: BTreeSet<usize> = BTreeSet::new();
            for (from, to, lit, _) in &arcs {
                for (end, other) in [(*from, *to), (*to, *from)] {
                    if end >= count {
                        continue;
                    }
                    match (other >= count, lit) {
                        (true, None) => {
                            anchored.insert(end);
                        }
                        (_, Some(lit)) => {
                            let entry = touches.entry(end).or_default();
                            *entry = entry.clone().add(&literal(*lit), 1);
                        }
                        (false, None) => {}
                    }
                }
            }
            for index in &nodes {
                if anchored.contains(index) {
                    continue;
                }
                let sum = touches.remove(index).unwrap_or_default();
                model.at(format!("loose {symbol} {}", self.place(*index))).at_least(&[], &sum.term(-1, usage[*index][&net]), 0);
            }
            for number in &own {
                let sum = balance.remove(&(count + number)).unwrap_or_default();
                if Some(*number) == self.root[net] {
                    continue;
                }
                let terminal = &self.terminals[*number];
                let name = format!("flow {symbol} {}", self.terminal_place(*number));
                match terminal.band {
                    Some(choice) => {
                        let strap = model.boolean(&format!("strap_{}", self.choices[choice].name));
                        model.hint(strap, 0);
                        match chosen[choice] {
                            Some(lit) => model.at(name.clone()).at_most(&[], &Expr::var(strap).add(&literal(lit), -1), 0),
                            None => model.at(name.clone()).equal(&[], &Expr::var(strap), 0),
                        }
                        model.at(name).equal(&[], &sum.term(-1, strap), 0);
                    }
                    None => model.at(name).equal(&[], &sum, 1),
                }
            }
        }
    }

    /// The flow of each arc under the hint: a tree from the root over the arcs that the hint opens, each arc
    /// carrying one unit for each terminal beyond it, positive from its tail to its head. A band contact takes
    /// none, since the hint straps none.
    fn hinted_flows(&self, model: &Model, net: usize, arcs: &[(usize, usize, Option<Lit>, Option<usize>)], usage: &[BTreeMap<usize, Var>], own: &[usize]) -> Vec<i64> {
        let count = self.items.len();
        let open = |(_, to, lit, item): &(usize, usize, Option<Lit>, Option<usize>)| match item {
            Some(item) => truth(model, usage[*item][&net].lit()),
            None => lit.is_none_or(|lit| truth(model, lit)) && truth(model, usage[*to][&net].lit()),
        };
        let mut adjacent: BTreeMap<usize, Vec<(usize, usize)>> = BTreeMap::new();
        for (number, arc) in arcs.iter().enumerate() {
            if open(arc) {
                adjacent.entry(arc.0).or_default().push((arc.1, number));
                adjacent.entry(arc.1).or_default().push((arc.0, number));
            }
        }
        let root = match self.root[net] {
            Some(number) if net != 1 => count + number,
            _ => count + self.terminals.len(),
        };
        let mut parent: BTreeMap<usize, usize> = BTreeMap::new();
        let mut order = vec![root];
        let mut seen: BTreeSet<usize> = BTreeSet::from([root]);
        let mut at = 0;
        while at < order.len() {
            let node = order[at];
            at += 1;
            for (next, number) in adjacent.get(&node).into_iter().flatten() {
                if seen.insert(*next) {
                    parent.insert(*next, *number);
                    order.push(*next);
                }
            }
        }
        let mut demand: BTreeMap<usize, i64> = own
            .iter()
            .filter(|number| Some(**number) != self.root[net] && self.terminals[**number].band.is_none())
            .map(|number| (count + number, 1))
            .collect();
        let mut flows = vec![0; arcs.len()];
        for node in order.iter().rev() {
            let Some(number) = parent.get(node) else { continue };
            let carried = demand.get(node).copied().unwrap_or(0);
            let (from, to, ..) = arcs[*number];
            let above = if to == *node { from } else { to };
            flows[*number] = if to == *node { carried } else { -carried };
            *demand.entry(above).or_default() += carried;
        }
        flows
    }

    /// M1.d for small fixed Metal1 and pads, M1.d beside each Via1 landing off the terminals, M2.d and M3.d by
    /// ends that run on and leaves that hold a via.
    fn areas(&self, model: &mut Model, usage: &[BTreeMap<usize, Var>], used: &[Option<Lit>], chosen: &[Option<Lit>]) {
        let s = self.sizes;
        let least = self.tech.rules.m1_d;
        let metal1_edges = |node: usize| -> Vec<usize> {
            self.incident[node].iter().copied().filter(|index| matches!(self.items[*index].kind, Kind::Edge { .. }) && self.items[*index].shapes[0].0 == Layer::Metal1).collect()
        };
        let metal1_nodes: Vec<usize> = (0..self.items.len()).filter(|index| self.stands(Level::Metal1, *index)).collect();

        // small fixed Metal1 and pads: the wires that leave them add what they lack
        for terminal in &self.terminals {
            let net = terminal.net;
            let mut pieces: Vec<(Rect, Option<Lit>)> = terminal.fixed.iter().map(|rect| (*rect, None)).collect();
            for choice in &terminal.choices {
                if let (Some(lit), ChoiceKind::Pad { .. }) = (chosen[*choice], &self.choices[*choice].kind) {
                    let metal = self.choices[*choice].shapes.iter().find(|(layer, _)| *layer == Layer::Metal1).unwrap().1;
                    pieces.push((metal, Some(lit)));
                }
            }
            for (piece, lit) in pieces {
                let lacking = least - area(&piece);
                if lacking <= 0 || terminal.band.is_some() {
                    continue;
                }
                let mut sum = Expr::constant(0);
                let mut seen = BTreeSet::new();
                for node in metal1_nodes.iter().filter(|index| touching(&piece, &self.items[**index].shapes[0].1)) {
                    for edge in metal1_edges(*node) {
                        if !seen.insert(edge) {
                            continue;
                        }
                        let Some(var) = usage[edge].get(&net) else { continue };
                        let rect = self.items[edge].shapes[0].1;
                        sum = sum.term(area(&rect) - overlap_area(&rect, &piece), *var);
                    }
                }
                model.at(format!("M1.d {} x{} t{}", symbol(&self.nets[net]), (piece.x0 + piece.x1) / 2, self.track_of(&piece)));
                match lit {
                    Some(lit) => model.at_least(&[], &sum.add(&literal(lit), -lacking), 0),
                    None => model.at_least(&[], &sum, lacking),
                }
            }
        }

        // a Via1 landing away from a net's fixed Metal1 and pads needs a wire that adds what it lacks
        for (index, item) in self.items.iter().enumerate() {
            let Kind::Via { lower, .. } = item.kind else { continue };
            if !self.stands(Level::Metal1, lower) {
                continue;
            }
            let node_rect = self.items[lower].shapes[0].1;
            let landing = item.shapes[1].1;
            for (net, var) in &usage[index] {
                let on_fixed = self.fixed.iter().any(|(layer, rect, owner)| *layer == Layer::Metal1 && owner == net && touching(rect, &node_rect));
                if on_fixed {
                    continue;
                }
                let mut enforced = vec![var.lit()];
                for (choice, one) in self.choices.iter().enumerate() {
                    if one.net == *net && one.shapes.iter().any(|(layer, rect)| *layer == Layer::Metal1 && touching(rect, &node_rect)) {
                        if let Some(lit) = chosen[choice] {
                            enforced.push(lit.not());
                        }
                    }
                }
                let mut sum = Expr::constant(0);
                for edge in metal1_edges(lower) {
                    if let Some(edge_var) = usage[edge].get(net) {
                        let rect = self.items[edge].shapes[0].1;
                        sum = sum.term(area(&rect) - overlap_area(&rect, &landing), *edge_var);
                    }
                }
                model.at(format!("M1.d {} {}", symbol(&self.nets[*net]), self.place(index))).at_least(&enforced, &sum, s.landing_deficit);
            }
        }

        // Metal2 and Metal3: a leaf holds a via, and a horizontal end runs on for the least area
        for level in [Level::Metal2, Level::Metal3] {
            let (run, corner) = if level == Level::Metal2 { (s.run2, s.corner2) } else { (s.run3, s.run3) };
            for (index, item) in self.items.iter().enumerate() {
                let Kind::Node { level: at, column, track } = item.kind else { continue };
                let Some(me) = used[index] else { continue };
                if at != level {
                    continue;
                }
                let edge = |a: usize, b: usize| -> Option<usize> { self.edge_at.get(&(a.min(b), a.max(b))).copied() };
                let hinted: Vec<usize> = usage[index].iter().filter(|(_, var)| truth(model, var.lit())).map(|(net, _)| *net).collect();
                let owners = self.net_list(if hinted.is_empty() { self.owners[index].clone() } else { hinted }.into_iter());
                let rule = if level == Level::Metal2 { "M2.d" } else { "M3.d" };
                let name = format!("{rule} {owners} {}", self.place(index));
                let neighbour = |column: Option<usize>, track: i64| column.and_then(|c| self.node(level, c, track));
                let left = neighbour(column.checked_sub(1), track).and_then(|other| edge(other, index));
                let right = neighbour(Some(column + 1), track).and_then(|other| edge(other, index));
                let below = neighbour(Some(column), track - 1).and_then(|other| edge(other, index));
                let above = neighbour(Some(column), track + 1).and_then(|other| edge(other, index));
                let vias: Vec<usize> = self.incident[index].iter().copied().filter(|one| matches!(self.items[*one].kind, Kind::Via { .. })).collect();

                // a leaf holds a via
                let mut sum = Expr::constant(0).add(&literal(me), -2);
                for one in [left, right, below, above].into_iter().flatten() {
                    if let Some(lit) = used[one] {
                        sum = sum.add(&literal(lit), 1);
                    }
                }
                for via in &vias {
                    if let Some(lit) = used[*via] {
                        sum = sum.add(&literal(lit), 2);
                    }
                }
                model.at(format!("loose {owners} {}", self.place(index))).at_least(&[], &sum, 0);

                // an end along the track runs on to the other side
                for (back, forward) in [(left, 1i64), (right, -1i64)] {
                    let mut enforced = vec![me];
                    let mut clause = vec![me.not()];
                    for one in [back, below, above].into_iter().flatten() {
                        if let Some(lit) = used[one] {
                            enforced.push(lit.not());
                            clause.push(lit);
                        }
                    }
                    // a turn across the tracks, far enough from the end, adds the rest
                    let mut releases: Vec<Lit> = Vec::new();
                    let mut length = 0;
                    let mut at_column = column as i64;
                    while length < run {
                        let next = at_column + forward;
                        let step = (next >= 0 && (next as usize) < self.columns.len())
                            .then(|| (self.node(level, at_column as usize, track), self.node(level, next as usize, track)))
                            .and_then(|(a, b)| Some((a?, b?)))
                            .and_then(|(a, b)| edge(a, b).and_then(|one| used[one]).map(|lit| (lit, b)));
                        let mut when = enforced.clone();
                        when.extend(releases.iter().map(|lit| lit.not()));
                        let Some((lit, reached)) = step else {
                            let mut clause: Vec<Lit> = clause.clone();
                            clause.extend(releases.iter().copied());
                            model.at(name.clone()).any(&[], &clause);
                            break;
                        };
                        model.at(name.clone()).all(&when, &[lit]);
                        length += (self.columns[next as usize] - self.columns[at_column as usize]).abs();
                        at_column = next;
                        if length >= corner {
                            for track_step in [-1, 1] {
                                let turn = self.node(level, at_column as usize, track + track_step).and_then(|other| edge(other, reached)).and_then(|one| used[one]);
                                releases.extend(turn);
                            }
                        }
                    }
                }
            }
        }
    }

    /// The routing of a solution, refused unless every net is connected over its terminals, no node has two nets,
    /// and every choice is one of the model's.
    pub fn read_solution(&self, path: &Path) -> Result<Routing> {
        let solutions = solution::read(path)?;
        let first = &solutions[0];
        let flag = |name: &str| -> Result<bool> {
            let value = first.int(name)?;
            match value {
                0 => Ok(false),
                1 => Ok(true),
                _ => Err(Error::at(path, format!("{name} is {value}, neither 0 nor 1"))),
            }
        };
        let nets = &self.nets;
        let mut routing = Routing::default();

        // items by net
        let mut taken: Vec<Option<usize>> = vec![None; self.items.len()];
        for (index, item) in self.items.iter().enumerate() {
            for net in &self.owners[index] {
                if !flag(&format!("{}__{}", item.name, symbol(&nets[*net])))? {
                    continue;
                }
                if let Some(other) = taken[index] {
                    return Err(Error::at(path, format!("{} is owned by both {} and {}", item.name, nets[other], nets[*net])));
                }
                taken[index] = Some(*net);
            }
        }
        for (index, item) in self.items.iter().enumerate() {
            let ends = match item.kind {
                Kind::Node { .. } => continue,
                Kind::Edge { from, to, .. } => [from, to],
                Kind::Via { lower, upper } => [lower, upper],
            };
            if let Some(net) = taken[index] {
                if ends.iter().any(|end| taken[*end] != Some(net)) {
                    return Err(Error::at(path, format!("{} of {} has an end that {} does not own", item.name, nets[net], nets[net])));
                }
            }
        }

        // choices
        let mut picked = vec![false; self.choices.len()];
        for (index, choice) in self.choices.iter().enumerate() {
            if !self.banned[index] {
                picked[index] = flag(&choice.name)?;
            }
        }
        for terminal in self.terminals.iter().filter(|one| one.band.is_none() && !one.choices.is_empty()) {
            let count = terminal.choices.iter().filter(|choice| picked[**choice]).count();
            if count != 1 {
                return Err(Error::at(path, format!("a terminal of {} has {count} places chosen, not one", nets[terminal.net])));
            }
        }
        let bands: Vec<i64> = self
            .choices
            .iter()
            .enumerate()
            .filter_map(|(index, choice)| match choice.kind {
                ChoiceKind::Band { x, .. } if picked[index] => Some(x),
                _ => None,
            })
            .collect();
        let lu = self.tech.rules.lu_d;
        if !band_reached(&bands, self.plan.width, lu) {
            return Err(Error::at(path, format!("the tie band contacts at {bands:?} leave the band more than {lu} nm from a contact (LU.d)")));
        }

        // every routed net joins its terminals through the items that it owns
        let count = self.items.len();
        for net in 0..nets.len() {
            if !self.routed[net] {
                continue;
            }
            let mut links: Vec<(usize, usize)> = Vec::new();
            for (index, item) in self.items.iter().enumerate() {
                if taken[index] != Some(net) {
                    continue;
                }
                match item.kind {
                    Kind::Edge { from, to, .. } => links.push((from, to)),
                    Kind::Via { lower, upper } => links.push((lower, upper)),
                    Kind::Node { .. } => {}
                }
            }
            let metal1: Vec<usize> = (0..count).filter(|index| self.stands(Level::Metal1, *index) && taken[*index] == Some(net)).collect();
            for (number, terminal) in self.terminals.iter().enumerate() {
                if terminal.net != net {
                    continue;
                }
                let mut rects: Vec<Rect> = terminal.fixed.clone();
                for choice in terminal.choices.iter().filter(|choice| picked[**choice]) {
                    rects.extend(self.choices[*choice].shapes.iter().filter(|(layer, _)| *layer == Layer::Metal1).map(|(_, rect)| *rect));
                }
                for node in &metal1 {
                    if rects.iter().any(|rect| touching(rect, &self.items[*node].shapes[0].1)) {
                        links.push((count + number, *node));
                    }
                }
            }
            let root = count + self.terminals.len();
            if net == 1 {
                for (layer, rect, owner) in &self.fixed {
                    if *owner == 1 && *layer == Layer::Metal1 {
                        for node in &metal1 {
                            if touching(rect, &self.items[*node].shapes[0].1) {
                                links.push((root, *node));
                            }
                        }
                    }
                }
            }
            let spread = |start: Vec<usize>| {
                let mut reached: BTreeSet<usize> = start.into_iter().collect();
                let mut grown = true;
                while grown {
                    grown = false;
                    for (a, b) in &links {
                        if reached.contains(a) != reached.contains(b) {
                            reached.insert(*a);
                            reached.insert(*b);
                            grown = true;
                        }
                    }
                }
                reached
            };
            let start = if net == 1 { root } else { count + self.root[net].expect("a routed net has a root") };
            let reached = spread(vec![start]);

            // a band contact holds its own Metal1 at VDD through the band, strapped or not
            let bands: Vec<usize> = (0..self.terminals.len()).filter(|number| self.terminals[*number].band.is_some_and(|choice| picked[choice])).collect();
            if net == 1 {
                routing.straps = bands.iter().filter(|number| reached.contains(&(count + **number))).count();
            }
            let anchored = if net == 1 { spread(std::iter::once(start).chain(bands.iter().map(|number| count + number)).collect()) } else { reached.clone() };
            for (number, terminal) in self.terminals.iter().enumerate() {
                if terminal.net != net || terminal.band.is_some() {
                    continue;
                }
                if !reached.contains(&(count + number)) {
                    return Err(Error::at(path, format!("the net {} does not reach one of its terminals", nets[net])));
                }
            }
            // A ring of wires can carry flow round itself apart from the net, so a solution taken at the limit
            // may hold one. It joins nothing, and it is left out of the drawing.
            for index in 0..count {
                let node = match self.items[index].kind {
                    Kind::Node { .. } => index,
                    Kind::Edge { from, .. } => from,
                    Kind::Via { lower, .. } => lower,
                };
                if taken[index] == Some(net) && !anchored.contains(&node) {
                    taken[index] = None;
                    routing.loose.push(format!("{} of {}", self.items[index].name, nets[net]));
                }
            }
        }

        // shapes to draw
        for (index, item) in self.items.iter().enumerate() {
            if let Some(net) = taken[index] {
                for (layer, rect) in &item.shapes {
                    routing.shapes.push((*layer, *rect, nets[net].clone()));
                }
                routing.owners.insert(item.name.clone(), nets[net].clone());
            }
        }
        for terminal in &self.terminals {
            for rect in &terminal.fixed {
                routing.metal.push((*rect, nets[terminal.net].clone()));
            }
        }
        for (index, choice) in self.choices.iter().enumerate() {
            if !picked[index] {
                continue;
            }
            let metal = choice.shapes.iter().find(|(layer, _)| *layer == Layer::Metal1).map(|(_, rect)| *rect).unwrap();
            match choice.kind {
                ChoiceKind::Pad { group, x, track } => {
                    routing.pads.insert(group, (x, self.tech.track_y(track)));
                }
                ChoiceKind::Bar => routing.metal.push((metal, nets[choice.net].clone())),
                ChoiceKind::Band { .. } => {
                    let contact = choice.shapes.iter().find(|(layer, _)| *layer == Layer::Cont).map(|(_, rect)| *rect).unwrap();
                    routing.band.push((contact, metal));
                }
            }
        }
        for group in 0..self.plan.groups.len() {
            if !routing.pads.contains_key(&group) {
                return Err(Error::at(path, format!("the gates of {} at {:?} have no pad", self.plan.groups[group].net, self.plan.groups[group].gates)));
            }
        }
        Ok(routing)
    }

    /// Counts for the log: columns, items, choices and nets.
    pub fn summary(&self) -> String {
        let nodes = self.items.iter().filter(|item| matches!(item.kind, Kind::Node { .. })).count();
        let open = self.owners.iter().filter(|list| !list.is_empty()).count();
        let routed: Vec<&str> = (0..self.nets.len()).filter(|net| self.routed[*net]).map(|net| self.nets[net].as_str()).collect();
        let guide = match self.guided {
            Some((clashes, unreached, rounds)) => format!(", guide of {rounds} rounds with {clashes} contested resources and {unreached} terminals unreached"),
            None => String::new(),
        };
        format!(
            "{} columns, {nodes} nodes and {} wires and vias, {open} usable, {} choices, nets {}{guide}",
            self.columns.len(),
            self.items.len() - nodes,
            self.choices.iter().enumerate().filter(|(index, _)| !self.banned[*index]).count(),
            routed.join(" ")
        )
    }
}

/// Whether contacts at these x (sorted) leave no point of a band of this width, or of a neighbour's band across
/// either side, further than the reach from a contact: at most twice the reach apart and the reach from each side.
pub fn band_reached(contacts: &[i64], width: i64, reach: i64) -> bool {
    match (contacts.first(), contacts.last()) {
        (Some(first), Some(last)) => *first <= reach && width - last <= reach && contacts.windows(2).all(|pair| pair[1] - pair[0] <= 2 * reach),
        _ => false,
    }
}

/// Access points that every signal pin keeps on the block's Metal2 grid.
pub const ACCESS_POINTS: i64 = 2;

/// What the guide counts for taking a choice, such as a pad.
pub const GUIDE_CHOICE_COST: i64 = 100;


/// Cost of a node, so that no node is drawn for nothing, in nm of wire.
pub const NODE_COST: i64 = 10;

/// Bonus for each strap from a tie band contact to VDD, in nm of wire.
pub const STRAP_BONUS: i64 = 3000;

/// The kit's name of the spacing rule of a layer at this spacing.
fn rule(tech: &Tech, layer: Layer, space: i64) -> &'static str {
    let r = &tech.rules;
    match layer {
        Layer::Metal1 if space == r.m1_e && r.m1_e != r.m1_b => "M1.e",
        Layer::Metal1 => "M1.b",
        Layer::Metal2 if space == r.m2_e && r.m2_e != r.m2_b => "M2.e",
        Layer::Metal2 => "M2.b",
        Layer::Metal3 if space == r.m3_e && r.m3_e != r.m3_b => "M3.e",
        Layer::Metal3 => "M3.b",
        Layer::Via1 => "V1.b",
        Layer::Via2 => "V2.b",
        Layer::Cont => "Cnt.b",
        _ => "Gat.b",
    }
}

/// Whether a literal is true under the model's hint; a literal without a hint counts as false.
fn truth(model: &Model, lit: Lit) -> bool {
    model.hinted(lit.var()).is_some_and(|value| (value != 0) == lit.positive())
}

/// A literal as a 0/1 expression: the variable, or one less it for a negation.
fn literal(lit: Lit) -> Expr {
    lit.expr()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tech")).unwrap()
    }

    #[test]
    fn sizes_follow_the_rules() {
        // Via1 0.19 with V1.c 0.01 and V1.c1 0.05: 0.21 by 0.29; with M2.c 0.005 and M2.c1 0.05: 0.29 by 0.20.
        // Band contact Metal1: the pad rows on tracks 4 and 6 are 0.84 apart, less a pad height 0.16 and M1.b
        // 0.18 twice, 0.32 high, so 0.09 um2 / 0.32 um = 0.281, 0.29 wide on the 10 nm step.
        // Metal2 run: 0.144 um2 / 0.20 um = 0.72, less half a landing 0.145 and half a node 0.10: 0.475;
        // with a turn across the tracks 0.42 less: 0.055. A lone landing of 0.21 x 0.29 = 0.0609 um2 lacks 0.0291.
        let sizes = Sizes::new(&tech());
        assert_eq!(sizes.landing1, (210, 290));
        assert_eq!(sizes.landing2, (290, 200));
        assert_eq!(sizes.landing3, (290, 200));
        assert_eq!(sizes.metal2, 200);
        assert_eq!(sizes.band_bar, (290, 320));
        assert_eq!(sizes.pad, (260, 160));
        assert_eq!(sizes.run2, 475);
        assert_eq!(sizes.corner2, 55);
        assert_eq!(sizes.landing_deficit, 29_100);
        assert_eq!(sizes.sides, [90, 105, 105]);
    }

    #[test]
    fn spacing_is_euclidean_at_corners() {
        // 0.10 and 0.15 apart in x and y: 0.1803 um, just clear of M1.b; 0.149 in y: 0.1796, too close
        let a = Rect::new(0, 0, 160, 160);
        let clear = Rect::new(260, 310, 420, 470);
        let close = Rect::new(260, 309, 420, 469);
        for (one, other) in [(&a, &clear), (&clear, &a)] {
            assert!(!closer(one, other, 180));
        }
        for (one, other) in [(&a, &close), (&close, &a)] {
            assert!(closer(one, other, 180));
        }
    }

    #[test]
    fn wide_metal_spacing_needs_a_long_parallel_run() {
        let tech = tech();
        let rail = Rect::new(0, -220, 5000, 220);
        let long = Rect::new(0, 400, 1005, 560);
        let short = Rect::new(0, 400, 1000, 560);
        assert_eq!(spacing(&tech, Layer::Metal1, &rail, &long), 220);
        assert_eq!(spacing(&tech, Layer::Metal1, &long, &rail), 220);
        assert_eq!(spacing(&tech, Layer::Metal1, &rail, &short), 180);
        assert_eq!(spacing(&tech, Layer::Metal2, &rail, &long), 240);
        assert_eq!(spacing(&tech, Layer::Metal2, &rail, &short), 210);
        assert_eq!(spacing(&tech, Layer::Metal2, &long, &Rect::new(0, 800, 1005, 1000)), 210);
    }

    #[test]
    fn touching_needs_a_joint_as_wide_as_the_narrower_shape() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(touching(&a, &Rect::new(100, 0, 200, 100)));
        assert!(touching(&a, &Rect::new(0, 50, 200, 150)));
        assert!(!touching(&a, &Rect::new(100, 100, 200, 200)));
        assert!(!touching(&a, &Rect::new(105, 0, 200, 100)));

        // a node of 0.16 um meeting the end of a 0.16 um stub 0.025 um off its side, and 0.01 um short of a full joint
        let stub = Rect::new(1065, 500, 1225, 760);
        assert!(!touching(&stub, &Rect::new(930, 760, 1090, 920)));
        assert!(!touching(&Rect::new(930, 760, 1090, 920), &stub));
        assert!(!touching(&stub, &Rect::new(1075, 760, 1235, 920)));
        assert!(touching(&stub, &Rect::new(1065, 760, 1225, 920)));
        assert!(!touching(&a, &Rect::new(50, 50, 200, 150)));
    }

    #[test]
    fn band_contacts_within_lu_d() {
        // 12.0 um apart and 6.0 um from each side pass; 12.01 apart, or 6.01 from a side, fail
        assert!(band_reached(&[6000, 18000], 24000, 6000));
        assert!(!band_reached(&[6000, 18010], 24010, 6000));
        assert!(!band_reached(&[5990, 18000], 24000, 6000));
        assert!(!band_reached(&[6010, 18000], 24000, 6000));
        assert!(!band_reached(&[6000, 18000], 24010, 6000));
        assert!(band_reached(&[960], 1920, 6000));
        assert!(!band_reached(&[], 1920, 6000));
    }
}
