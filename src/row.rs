// Row model: order, orientation and variant of the stages of a cell

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};
use crate::solution;
use crate::recipe::Source;
use crate::spice::Polarity;
use crate::stage::{RowEdge, StageModel, Variant};
use crate::tech::{NetKind, Tech};

/// A stage variant as its neighbours in the row see it.
#[derive(Clone, Debug)]
pub struct Shape {
    pub variant: usize,
    pub mirrored: bool,
    pub width: i64,
    pub edges: BTreeMap<Polarity, RowEdge>,
    /// Leftmost and rightmost Activ of the stage, from its origin.
    pub activ: (i64, i64),
}

pub struct StageChoices {
    pub model: StageModel,
    pub variants: Vec<Variant>,
    pub shapes: Vec<Shape>,
}

/// A placed stage: which shape, and its origin in the cell.
#[derive(Clone, Debug)]
pub struct PlacedStage {
    pub stage: usize,
    pub shape: usize,
    pub origin: i64,
}

#[derive(Clone, Debug)]
pub struct Placement {
    pub stages: Vec<PlacedStage>,
    pub width: i64,
    pub sites: i64,
}

/// SEP.pair and SEP.bit: stages whose diffusions must stay this far apart, edge to edge.
#[derive(Clone, Debug)]
pub struct Apart {
    pub first: usize,
    pub second: usize,
    pub distance: i64,
    pub rule: String,
}

pub const SEPARATION: i64 = 5000;

impl StageChoices {
    /// The stage with one shape for each way its rows can meet their neighbours: the narrowest of the shapes whose
    /// ends hold the same nets. An end on a net that no other stage has on a diffusion can never be shared, so
    /// shapes that differ only in such nets count as one.
    pub fn new(model: StageModel, variants: Vec<Variant>, shareable: &BTreeSet<String>, outputs: &BTreeSet<String>) -> StageChoices {
        let tech = &model.tech;
        let mask = |edge: &RowEdge| {
            let mut masked = edge.clone();
            for net in [&mut masked.left_net, &mut masked.right_net] {
                if !shareable.contains(net.as_str()) {
                    net.clear();
                }
            }
            masked.left_gate.clear();
            masked.right_gate.clear();
            masked
        };
        let mut shapes: Vec<Shape> = Vec::new();
        for (index, variant) in variants.iter().enumerate() {
            for mirrored in [false, true] {
                // an output needs its NMOS and PMOS drains at one x for its riser
                let places: Vec<Vec<(i64, String)>> = [Polarity::N, Polarity::P]
                    .iter()
                    .map(|polarity| crate::plan::contact_places(tech, &model.kinds, &model.row_fingers(variant, *polarity, mirrored)))
                    .collect();
                let unaligned = outputs.iter().any(|net| {
                    let lower: Vec<i64> = places[0].iter().filter(|(_, one)| one == net).map(|(x, _)| *x).collect();
                    let upper: Vec<i64> = places[1].iter().filter(|(_, one)| one == net).map(|(x, _)| *x).collect();
                    !lower.is_empty() && !upper.is_empty() && !lower.iter().any(|x| upper.contains(x))
                });
                if unaligned {
                    continue;
                }
                let edges: BTreeMap<Polarity, RowEdge> =
                    model.rows().into_iter().filter_map(|polarity| Some((polarity, model.edge(variant, polarity, mirrored)?))).collect();
                let left = edges.values().map(|edge| edge.first_x - tech.end_reach(edge.left_offset)).min().unwrap_or(0);
                let right = edges.values().map(|edge| edge.last_x + tech.end_reach(edge.right_offset)).max().unwrap_or(0);
                let shape = Shape { variant: index, mirrored, width: variant.width, edges, activ: (left, right) };
                let key = |found: &Shape| -> Vec<(Polarity, String, String, i64, i64)> {
                    found
                        .edges
                        .iter()
                        .map(|(polarity, edge)| {
                            let masked = mask(edge);
                            (*polarity, masked.left_net, masked.right_net, edge.left_offset, edge.right_offset)
                        })
                        .collect()
                };
                match shapes.iter().position(|other| key(other) == key(&shape)) {
                    None => shapes.push(shape),
                    Some(at) => {
                        let size = |found: &Shape| (found.width, found.activ.1 - found.activ.0);
                        if size(&shape) < size(&shapes[at]) {
                            shapes[at] = shape;
                        }
                    }
                }
            }
        }
        StageChoices { model, variants, shapes }
    }
}

fn kind_of(kinds: &BTreeMap<String, NetKind>, net: &str) -> NetKind {
    kinds.get(net).copied().unwrap_or(NetKind::Signal)
}

/// Least origin-to-origin distance of two shapes side by side, and whether their boundary can hold a strap.
pub fn gap(tech: &Tech, kinds: &BTreeMap<String, NetKind>, left: &Shape, right: &Shape) -> Option<(i64, Option<i64>)> {
    let mut need: Option<i64> = None;
    let mut strap = None;
    for (polarity, a) in &left.edges {
        let Some(b) = right.edges.get(polarity) else { continue };
        let shared = a.right_net == b.left_net && a.right_width == b.left_width;
        let pitch = if shared {
            tech.share_pitch(kind_of(kinds, &a.right_net), a.right_gate == b.left_gate)
        } else {
            tech.break_pitch(a.right_offset, b.left_offset)
        };
        let distance = a.last_x + pitch - b.first_x;
        need = Some(need.map_or(distance, |other| other.max(distance)));
        if *polarity == Polarity::P && shared && a.right_net == "VDD" {
            strap = Some(a.last_x + 2 * tech.contact_offset(true) - b.first_x);
        }
    }
    let need = need?;
    Some((need, strap.map(|distance: i64| distance.max(need))))
}

/// Left and right margins of a shape at the cell's sides, from its origin to the side.
fn margins(tech: &Tech, shape: &Shape) -> (i64, i64) {
    let mut left = i64::MIN;
    let mut right = i64::MIN;
    for (polarity, edge) in &shape.edges {
        let side = tech.side_margin(*polarity == Polarity::P);
        left = left.max(side + tech.end_reach(edge.left_offset) - edge.first_x);
        right = right.max(edge.last_x + tech.end_reach(edge.right_offset) + side);
    }
    (left, right)
}

/// Diffusion nets that more than one stage holds, and the supplies: the only ends that neighbours can share.
pub fn shareable(models: &[StageModel]) -> BTreeSet<String> {
    let mut seen: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for (index, model) in models.iter().enumerate() {
        for finger in &model.fingers {
            for net in [&finger.drain, &finger.source] {
                seen.entry(net.clone()).or_default().insert(index);
            }
        }
    }
    seen.into_iter().filter(|(net, stages)| stages.len() > 1 || net == "VDD" || net == "VSS").map(|(net, _)| net).collect()
}

/// Stages whose diffusions must be kept apart: the two nodes of each sensitive pair, and the bits of a word.
pub fn apart(source: &Source, choices: &[StageChoices]) -> Result<Vec<Apart>> {
    let holder = |net: &str| -> Result<usize> {
        choices
            .iter()
            .position(|one| one.model.fingers.iter().any(|finger| finger.drain == net || finger.source == net))
            .ok_or_else(|| Error::at(&source.recipe_path, format!("no stage has a diffusion on the storage net {net}")))
    };
    let mut found = Vec::new();
    for held in &source.recipe.storage {
        for [a, b] in &held.pairs {
            let (first, second) = (holder(a)?, holder(b)?);
            if first == second {
                return Err(Error::at(&source.recipe_path, format!("{a} and {b} are a sensitive pair in one stage")));
            }
            found.push(Apart { first, second, distance: SEPARATION, rule: format!("SEP.pair {a} {b}") });
        }
    }
    for (index, one) in source.recipe.storage.iter().enumerate() {
        for other in &source.recipe.storage[index + 1..] {
            if one.bit == other.bit {
                continue;
            }
            for a in &one.nodes {
                for b in &other.nodes {
                    let (first, second) = (holder(a)?, holder(b)?);
                    if !found.iter().any(|rule: &Apart| (rule.first, rule.second) == (first, second) || (rule.first, rule.second) == (second, first)) {
                        found.push(Apart { first, second, distance: SEPARATION, rule: format!("SEP.bit {a} {b}") });
                    }
                }
            }
        }
    }
    Ok(found)
}

/// Nets that join two stages or more, by the stages that they touch.
fn shared_nets(choices: &[StageChoices]) -> BTreeMap<String, BTreeSet<usize>> {
    let mut found: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for (index, one) in choices.iter().enumerate() {
        for finger in &one.model.fingers {
            for net in [&finger.drain, &finger.gate, &finger.source] {
                if net != "VDD" && net != "VSS" {
                    found.entry(net.clone()).or_default().insert(index);
                }
            }
        }
    }
    found.retain(|_, stages| stages.len() > 1);
    found
}

/// The row model in SMT-LIB 2, minimising the width in sites and then the stages that the nets span.
pub fn smt(tech: &Tech, source: &Source, choices: &[StageChoices], rules: &[Apart]) -> String {
    let kinds = &choices[0].model.kinds;
    let count = choices.len();
    let reach = tech.strap_reach();
    let mut out = String::new();
    let w = &mut out;
    writeln!(w, "; row model of {}, {count} stages; lengths in nm", source.recipe.cell).unwrap();
    for (index, one) in choices.iter().enumerate() {
        writeln!(w, "; stage {index} = {} with {} shapes", one.model.stage, one.shapes.len()).unwrap();
    }
    writeln!(w, "(set-info :source |opril row model {}|)", source.recipe.cell).unwrap();
    writeln!(w, "(set-logic QF_LIA)").unwrap();

    // position, shape and origin of each stage
    for (index, one) in choices.iter().enumerate() {
        writeln!(w, "(declare-const pos_{index} Int)\n(declare-const shape_{index} Int)\n(declare-const origin_{index} Int)").unwrap();
        writeln!(w, "(declare-const strap_{index} Bool)\n(declare-const strapx_{index} Int)").unwrap();
        writeln!(w, "(assert (and (<= 0 pos_{index}) (< pos_{index} {count})))").unwrap();
        writeln!(w, "(assert (and (<= 0 shape_{index}) (< shape_{index} {})))", one.shapes.len()).unwrap();
        writeln!(w, "(assert (>= origin_{index} 0))").unwrap();
    }
    if count > 1 {
        let all: Vec<String> = (0..count).map(|index| format!("pos_{index}")).collect();
        writeln!(w, "(assert (distinct {}))", all.join(" ")).unwrap();
    }
    for (position, name) in source.recipe.order.iter().enumerate() {
        let index = choices.iter().position(|one| &one.model.stage == name).expect("the recipe names its stages");
        writeln!(w, "; the floorplan puts {name} at {position}\n(assert (= pos_{index} {position}))").unwrap();
    }
    writeln!(w, "(declare-const width Int)\n(declare-const sites Int)").unwrap();

    // sides of the cell
    for (index, one) in choices.iter().enumerate() {
        for (number, shape) in one.shapes.iter().enumerate() {
            let (left, right) = margins(tech, shape);
            writeln!(w, "(assert (=> (and (= pos_{index} 0) (= shape_{index} {number})) (>= origin_{index} {left})))").unwrap();
            writeln!(w, "(assert (=> (= shape_{index} {number}) (>= width (+ origin_{index} {right}))))").unwrap();
        }
        writeln!(w, "(assert (=> (= pos_{index} {}) (not strap_{index})))", count - 1).unwrap();
    }

    // neighbours
    for (a, left) in choices.iter().enumerate() {
        for (b, right) in choices.iter().enumerate() {
            if a == b {
                continue;
            }
            for (v, shape_a) in left.shapes.iter().enumerate() {
                for (u, shape_b) in right.shapes.iter().enumerate() {
                    let next = format!("(and (= pos_{b} (+ pos_{a} 1)) (= shape_{a} {v}) (= shape_{b} {u}))");
                    match gap(tech, kinds, shape_a, shape_b) {
                        None => writeln!(w, "(assert (not {next}))").unwrap(),
                        Some((plain, strap)) => {
                            writeln!(w, "(assert (=> {next} (>= (- origin_{b} origin_{a}) {plain})))").unwrap();
                            match strap {
                                Some(distance) => {
                                    // the strap stands halfway between the two PMOS gates, as the drawing puts the contact
                                    let ends = shape_a.edges[&Polarity::P].last_x + shape_b.edges[&Polarity::P].first_x;
                                    writeln!(
                                        w,
                                        "(assert (=> (and {next} strap_{a}) (and (>= (- origin_{b} origin_{a}) {distance}) (<= (* 2 strapx_{a}) (+ origin_{a} origin_{b} {ends})) (>= (+ (* 2 strapx_{a}) 10) (+ origin_{a} origin_{b} {ends})))))"
                                    )
                                    .unwrap();
                                }
                                None => writeln!(w, "(assert (=> {next} (not strap_{a})))").unwrap(),
                            }
                        }
                    }
                }
            }
        }
    }

    // straps within reach of every point of the tie band
    let first: Vec<String> = (0..count).map(|index| format!("(and strap_{index} (<= strapx_{index} {reach}))")).collect();
    writeln!(w, "(assert (or {}))", first.join(" ")).unwrap();
    for index in 0..count {
        let next: Vec<String> = (0..count)
            .filter(|other| *other != index)
            .map(|other| format!("(and strap_{other} (> strapx_{other} strapx_{index}) (<= (- strapx_{other} strapx_{index}) {}))", 2 * reach))
            .collect();
        writeln!(w, "(assert (=> strap_{index} (or (>= strapx_{index} (- width {reach})) {})))", next.join(" ")).unwrap();
    }

    // separation of sensitive diffusions
    for rule in rules {
        let (a, b) = (rule.first, rule.second);
        writeln!(w, "; {}", rule.rule).unwrap();
        for (v, shape_a) in choices[a].shapes.iter().enumerate() {
            for (u, shape_b) in choices[b].shapes.iter().enumerate() {
                let both = format!("(and (= shape_{a} {v}) (= shape_{b} {u}))");
                writeln!(
                    w,
                    "(assert (=> {both} (or (>= (- (+ origin_{b} {}) (+ origin_{a} {})) {d}) (>= (- (+ origin_{a} {}) (+ origin_{b} {})) {d}))))",
                    shape_b.activ.0,
                    shape_a.activ.1,
                    shape_a.activ.0,
                    shape_b.activ.1,
                    d = rule.distance
                )
                .unwrap();
            }
        }
    }

    // span of the nets between stages
    let nets = shared_nets(choices);
    let mut spans = Vec::new();
    for (number, (net, stages)) in nets.iter().enumerate() {
        writeln!(w, "; net {number} = {net}\n(declare-const low_{number} Int)\n(declare-const high_{number} Int)").unwrap();
        for stage in stages {
            writeln!(w, "(assert (and (<= low_{number} pos_{stage}) (>= high_{number} pos_{stage})))").unwrap();
        }
        spans.push(format!("(- high_{number} low_{number})"));
    }
    writeln!(w, "(declare-const span Int)\n(assert (= span (+ 0 {})))", spans.join(" ")).unwrap();

    let site = tech.template.site_width;
    writeln!(w, "(assert (<= width (* {site} sites)))\n(assert (> width (* {site} (- sites 1))))").unwrap();
    writeln!(w, "(minimize sites)\n(minimize span)\n(check-sat)\n(get-objectives)").unwrap();
    out
}

/// The placement of a solution, checked against the gaps and separations it must keep.
pub fn read_solution(tech: &Tech, path: &Path, choices: &[StageChoices], rules: &[Apart]) -> Result<Placement> {
    let solutions = solution::read(path)?;
    let first = &solutions[0];
    let int = |name: &str| first.int(name);
    let mut stages = Vec::new();
    for (index, one) in choices.iter().enumerate() {
        let shape = int(&format!("shape_{index}"))?;
        if shape < 0 || shape as usize >= one.shapes.len() {
            return Err(Error::at(path, format!("stage {index} takes shape {shape}, which it does not have")));
        }
        stages.push((int(&format!("pos_{index}"))?, PlacedStage { stage: index, shape: shape as usize, origin: int(&format!("origin_{index}"))? }));
    }
    stages.sort_by_key(|(position, _)| *position);
    if stages.iter().enumerate().any(|(index, (position, _))| *position != index as i64) {
        return Err(Error::at(path, "the stages' positions are not 0 to n-1"));
    }
    let stages: Vec<PlacedStage> = stages.into_iter().map(|(_, placed)| placed).collect();
    let kinds = &choices[0].model.kinds;
    for pair in stages.windows(2) {
        let (a, b) = (&choices[pair[0].stage].shapes[pair[0].shape], &choices[pair[1].stage].shapes[pair[1].shape]);
        let (need, _) = gap(tech, kinds, a, b).ok_or_else(|| Error::at(path, "two neighbouring stages share no row"))?;
        if pair[1].origin - pair[0].origin < need {
            return Err(Error::at(path, format!("stages {} and {} stand closer than {need} nm", pair[0].stage, pair[1].stage)));
        }
    }
    for rule in rules {
        let place = |index: usize| {
            let placed = stages.iter().find(|one| one.stage == index).expect("every stage is placed");
            let shape = &choices[index].shapes[placed.shape];
            (placed.origin + shape.activ.0, placed.origin + shape.activ.1)
        };
        let ((a0, a1), (b0, b1)) = (place(rule.first), place(rule.second));
        if b0 - a1 < rule.distance && a0 - b1 < rule.distance {
            return Err(Error::at(path, format!("{} is broken: the diffusions are closer than {} nm", rule.rule, rule.distance)));
        }
    }
    let width = int("width")?;
    let sites = int("sites")?;
    if sites * tech.template.site_width < width {
        return Err(Error::at(path, format!("{sites} sites do not hold {width} nm")));
    }
    Ok(Placement { stages, width, sites })
}
