// Track model: Metal2 trunks, Metal1 posts, pad places and straps of a placed row

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::plan::{Access, Plan};
use crate::solution;
use crate::recipe::Source;
use crate::spice::Polarity;
use crate::tech::Tech;

/// Most trunks of one net.
const TRUNKS: usize = 3;

/// Sizes of the routing layers, from the rules.
#[derive(Clone, Copy, Debug)]
pub struct Sizes {
    /// Half width of a post where it may carry a via landing.
    pub post: i64,
    /// Half height of a via landing on Metal1.
    pub landing: i64,
    /// Least length of a post, for Metal1's least area over the post's width.
    pub post_least: i64,
    /// Metal2 beyond a via's centre at a trunk's end.
    pub trunk_end: i64,
    pub trunk_half: i64,
    pub via: i64,
    pub metal1_space: i64,
    pub metal2_space: i64,
    pub via_space: i64,
    /// Least trunk length between its end vias, for Metal2's least area.
    pub trunk_least: i64,
}

impl Sizes {
    pub fn new() -> Sizes {
        // Metal2 and Via1 rules (M2.a, M2.b, M2.c1, M2.d, V1.a, V1.b, V1.c, V1.c1); Metal1 from the kit rules (M1.a, M1.b, M1.d)
        let via = 190;
        let metal1_width = 160;
        let metal1_least_area: i64 = 90_000; // nm2: M1.d of 0.09 um2
        let trunk_half = 100;
        let trunk_end = via / 2 + 50;
        let least_area = 144_000; // nm2 / 1000: M2.d of 0.144 um2 over a width of 0.2 um gives 0.72 um
        Sizes {
            post: via / 2 + 10,
            // the landing joins its post, so Metal1's least area is held by the post
            landing: via / 2 + 50,
            post_least: ((metal1_least_area + metal1_width - 1) / metal1_width + 4) / 5 * 5,
            trunk_end,
            trunk_half,
            via,
            metal1_space: 180,
            metal2_space: 210,
            via_space: 220,
            trunk_least: least_area / (2 * trunk_half) - 2 * trunk_end,
        }
    }
}

impl Default for Sizes {
    fn default() -> Self {
        Sizes::new()
    }
}

/// One Metal1 rectangle of the routing problem: in x fixed or at one of a terminal's places, in y fixed, the
/// terminal's post, or a via landing on one of its net's trunks.
#[derive(Clone, Debug)]
struct Element {
    net: String,
    terminal: Option<usize>,
    /// (x low, x high) for each place of the terminal, or one entry when fixed.
    xs: Vec<(i64, i64)>,
    y: Extent,
    /// A strap candidate that must be chosen for the element to exist.
    strap: Option<usize>,
    /// The places in xs are those of the terminal's pin bar, not of the terminal.
    bar: bool,
}

#[derive(Clone, Debug)]
enum Extent {
    Fixed(i64, i64),
    Post,
    /// The landing of a via on this trunk slot of the terminal's net.
    Landing(usize),
}

/// Required y gap between two rectangles whose x extents are the given gap apart.
fn y_gap(x_gap: i64, space: i64) -> Option<i64> {
    if x_gap >= space {
        None
    } else if x_gap <= 0 {
        Some(space)
    } else {
        Some(((space * space - x_gap * x_gap) as f64).sqrt().ceil() as i64)
    }
}

/// Routing of one net.
#[derive(Clone, Debug)]
pub struct Trunk {
    pub metal1: bool,
    pub track: i64,
    pub left: i64,
    pub right: i64,
}

#[derive(Clone, Debug)]
pub struct Routing {
    pub trunks: BTreeMap<String, Vec<Option<Trunk>>>,
    /// For each terminal: its x, its post, and the trunk slots it joins.
    pub places: Vec<i64>,
    pub posts: Vec<(i64, i64)>,
    pub joins: Vec<Vec<usize>>,
    pub straps: Vec<usize>,
    /// For each terminal with a pin bar: the chosen place of the bar.
    pub bars: Vec<Option<usize>>,
}

pub struct TrackModel<'a> {
    tech: &'a Tech,
    plan: &'a Plan,
    sizes: Sizes,
    tracks: (i64, i64),
    cell: String,
    /// Terminals of each net that needs trunks.
    routed: BTreeMap<String, Vec<usize>>,
    elements: Vec<Element>,
    /// Most trunks of one net.
    slots: usize,
}

fn places(access: &Access) -> Vec<i64> {
    match access {
        Access::Fixed { x } => vec![*x],
        Access::Pad { candidates, .. } => candidates.clone(),
    }
}

impl<'a> TrackModel<'a> {
    pub fn new(tech: &'a Tech, plan: &'a Plan, source: &Source) -> TrackModel<'a> {
        let sizes = Sizes::new();
        let slots = TRUNKS;
        let r = &tech.rules;
        let t = &tech.template;
        let mut routed: BTreeMap<String, Vec<usize>> = BTreeMap::new();
        for (index, terminal) in plan.terminals.iter().enumerate() {
            routed.entry(terminal.net.clone()).or_default().push(index);
        }
        routed.retain(|_, list| list.len() > 1);

        let mut elements = Vec::new();
        for (index, terminal) in plan.terminals.iter().enumerate() {
            let xs = places(&terminal.access);
            let half = r.m1_a / 2;
            elements.push(Element { net: terminal.net.clone(), terminal: Some(index), xs: xs.iter().map(|x| (x - half, x + half)).collect(), y: Extent::Post, strap: None, bar: false });
            if routed.contains_key(&terminal.net) {
                for slot in 0..slots {
                    elements.push(Element {
                        net: terminal.net.clone(),
                        terminal: Some(index),
                        xs: xs.iter().map(|x| (x - sizes.post, x + sizes.post)).collect(),
                        y: Extent::Landing(slot),
                        strap: None,
                        bar: false,
                    });
                }
            }
            if let Access::Pad { polarities, .. } = &terminal.access {
                let half = tech.pad_metal_half();
                for polarity in polarities {
                    elements.push(Element {
                        net: terminal.net.clone(),
                        terminal: Some(index),
                        xs: xs.iter().map(|x| (x - half, x + half)).collect(),
                        y: Extent::Fixed(Plan::pad_extent(tech, *polarity).0, Plan::pad_extent(tech, *polarity).1),
                        strap: None,
                        bar: false,
                    });
                }
            }
            if let (Some(first), [x]) = (terminal.bars.first(), xs.as_slice()) {
                let bars = terminal.bars.iter().map(|bar| (x + bar.x0, x + bar.x1)).collect();
                elements.push(Element { net: terminal.net.clone(), terminal: Some(index), xs: bars, y: Extent::Fixed(first.y0, first.y1), strap: None, bar: true });
            }
        }
        for (net, rect) in &plan.supply {
            elements.push(Element { net: net.clone(), terminal: None, xs: vec![(rect.x0, rect.x1)], y: Extent::Fixed(rect.y0, rect.y1), strap: None, bar: false });
        }
        let band_y = tech.track_y(t.tie_band_track);
        for (index, (x, bottom)) in plan.strap_columns.iter().enumerate() {
            elements.push(Element {
                net: "VDD".into(),
                terminal: None,
                xs: vec![(x - r.m1_a / 2, x + r.m1_a / 2)],
                y: Extent::Fixed(band_y - r.cnt_a / 2 - r.m1_c1, *bottom),
                strap: Some(index),
                bar: false,
            });
        }
        let (low, high) = (tech.template.first_signal_track, tech.template.last_signal_track);
        TrackModel { tech, plan, sizes, tracks: (low, high), cell: source.recipe.cell.clone(), routed, elements, slots }
    }

    fn post(terminal: usize) -> (String, String) {
        (format!("lo_{terminal}"), format!("hi_{terminal}"))
    }

    fn choice(terminal: usize, place: usize) -> String {
        format!("at_{terminal}_{place}")
    }

    fn bar(terminal: usize, place: usize) -> String {
        format!("bar_{terminal}_{place}")
    }

    fn y_terms(&self, element: &Element) -> (String, String) {
        match (&element.y, element.terminal) {
            (Extent::Fixed(low, high), _) => (low.to_string(), high.to_string()),
            (Extent::Post, Some(terminal)) => TrackModel::post(terminal),
            (Extent::Landing(slot), Some(_)) => {
                let track = format!("track_{}_{slot}", symbol(&element.net));
                let pitch = self.tech.template.track_pitch;
                (format!("(- (* {pitch} {track}) {})", self.sizes.landing), format!("(+ (* {pitch} {track}) {})", self.sizes.landing))
            }
            _ => unreachable!("only a terminal has a post or a landing"),
        }
    }

    /// Conditions under which an element stands at its k-th place.
    fn stands(&self, element: &Element, place: usize) -> Vec<String> {
        let mut found = Vec::new();
        if let Some(terminal) = element.terminal {
            if element.bar {
                found.push(TrackModel::bar(terminal, place));
            } else if element.xs.len() > 1 {
                found.push(TrackModel::choice(terminal, place));
            }
        }
        if let Some(strap) = element.strap {
            found.push(format!("strap_{strap}"));
        }
        if let (Extent::Landing(slot), Some(terminal)) = (&element.y, element.terminal) {
            found.push(format!("join_{terminal}_{slot}"));
            found.push(format!("(not m1_{}_{slot})", symbol(&element.net)));
        }
        found
    }

    pub fn smt(&self) -> String {
        let s = &self.sizes;
        let plan = self.plan;
        let tech = self.tech;
        let t = &tech.template;
        let mut out = String::new();
        let w = &mut out;
        writeln!(w, "; track model of {}; lengths in nm, tracks {} to {}", self.cell, self.tracks.0, self.tracks.1).unwrap();
        writeln!(w, "(set-info :source |opril track model {}|)", self.cell).unwrap();
        writeln!(w, "(set-logic QF_LIA)").unwrap();

        // terminals: place, post
        let floor = t.rail_width / 2 + s.metal1_space;
        let ceiling = t.height - floor;
        for (index, terminal) in plan.terminals.iter().enumerate() {
            let (low, high) = TrackModel::post(index);
            writeln!(w, "; terminal {index}: {} {:?}", terminal.net, terminal.access).unwrap();
            writeln!(w, "(declare-const {low} Int)\n(declare-const {high} Int)").unwrap();
            writeln!(w, "(assert (and (<= {low} {}) (>= {high} {})))", terminal.fixed.0, terminal.fixed.1).unwrap();
            writeln!(w, "(assert (and (>= {low} {}) (<= {high} {})))", floor.min(terminal.fixed.0), ceiling.max(terminal.fixed.1)).unwrap();
            writeln!(w, "(assert (>= (- {high} {low}) {}))", s.post_least).unwrap();
            let candidates = places(&terminal.access);
            writeln!(w, "(declare-const x_{index} Int)").unwrap();
            if candidates.len() == 1 {
                writeln!(w, "(assert (= x_{index} {}))", candidates[0]).unwrap();
            } else {
                let all: Vec<String> = (0..candidates.len()).map(|place| TrackModel::choice(index, place)).collect();
                for (place, x) in candidates.iter().enumerate() {
                    writeln!(w, "(declare-const {} Bool)", all[place]).unwrap();
                    writeln!(w, "(assert (=> {} (= x_{index} {x})))", all[place]).unwrap();
                }
                let ones: Vec<String> = all.iter().map(|choice| format!("(ite {choice} 1 0)")).collect();
                writeln!(w, "(assert (= 1 (+ {})))", ones.join(" ")).unwrap();
            }
        }

        // pin bars
        for (index, terminal) in plan.terminals.iter().enumerate() {
            if terminal.bars.is_empty() {
                continue;
            }
            let all: Vec<String> = (0..terminal.bars.len()).map(|place| TrackModel::bar(index, place)).collect();
            for name in &all {
                writeln!(w, "(declare-const {name} Bool)").unwrap();
            }
            let ones: Vec<String> = all.iter().map(|name| format!("(ite {name} 1 0)")).collect();
            writeln!(w, "(assert (= 1 (+ {})))", ones.join(" ")).unwrap();
        }

        // trunks
        let metal2_edge = (t.metal_edge + 15) + s.trunk_end;
        for (net, terminals) in &self.routed {
            for slot in 0..self.slots {
                let name = format!("{}_{slot}", symbol(net));
                writeln!(w, "; trunk {slot} of {net}").unwrap();
                writeln!(w, "(declare-const used_{name} Bool)\n(declare-const m1_{name} Bool)\n(declare-const track_{name} Int)\n(declare-const left_{name} Int)\n(declare-const right_{name} Int)").unwrap();
                writeln!(w, "(assert (and (<= {} track_{name}) (<= track_{name} {})))", self.tracks.0, self.tracks.1).unwrap();
                writeln!(w, "(assert (and (>= left_{name} {metal2_edge}) (<= right_{name} {})))", plan.width - metal2_edge).unwrap();
                writeln!(w, "(assert (=> used_{name} (>= (- right_{name} left_{name}) {})))", s.trunk_least).unwrap();
                let mut lefts = Vec::new();
                let mut rights = Vec::new();
                for terminal in terminals {
                    let join = format!("join_{terminal}_{slot}");
                    let (low, high) = TrackModel::post(*terminal);
                    writeln!(w, "(declare-const {join} Bool)").unwrap();
                    writeln!(w, "(assert (=> {join} (and used_{name} (<= left_{name} x_{terminal}) (>= right_{name} x_{terminal}))))").unwrap();
                    // a post meets a Metal1 trunk on its track, and a Metal2 trunk through a via and its landing
                    let y = format!("(* {} track_{name})", t.track_pitch);
                    let half = tech.rules.m1_a / 2;
                    writeln!(
                        w,
                        "(assert (=> {join} (ite m1_{name} (and (<= {low} (- {y} {half})) (>= {high} (+ {y} {half}))) (and (<= {low} (- {y} {l})) (>= {high} (+ {y} {l}))))))",
                        l = s.landing
                    )
                    .unwrap();
                    lefts.push(format!("(and {join} (>= left_{name} (- x_{terminal} {})))", s.trunk_least));
                    rights.push(format!("(and {join} (<= right_{name} (+ x_{terminal} {})))", s.trunk_least));
                }
                writeln!(w, "(assert (=> used_{name} (or {})))", lefts.join(" ")).unwrap();
                writeln!(w, "(assert (=> used_{name} (or {})))", rights.join(" ")).unwrap();
            }
            // each further trunk is used only after the one before it, and meets an earlier trunk at a terminal
            // that joins both, so the used trunks of a net form one tree
            for slot in 1..self.slots {
                let name = format!("{}_{slot}", symbol(net));
                writeln!(w, "(assert (=> used_{name} used_{}_{}))", symbol(net), slot - 1).unwrap();
                let links: Vec<String> = terminals
                    .iter()
                    .flat_map(|terminal| (0..slot).map(move |earlier| format!("(and join_{terminal}_{slot} join_{terminal}_{earlier})")))
                    .collect();
                writeln!(w, "(assert (=> used_{name} (or {})))", links.join(" ")).unwrap();
            }
            for terminal in terminals {
                let any: Vec<String> = (0..self.slots).map(|slot| format!("join_{terminal}_{slot}")).collect();
                writeln!(w, "(assert (or {}))", any.join(" ")).unwrap();
            }

            // vias of one net on one trunk keep their spacing
            for (k, a) in terminals.iter().enumerate() {
                for b in &terminals[k + 1..] {
                    let (xa, xb) = (places(&plan.terminals[*a].access), places(&plan.terminals[*b].access));
                    for (i, pa) in xa.iter().enumerate() {
                        for (j, pb) in xb.iter().enumerate() {
                            if (pa - pb).abs() < s.via + s.via_space {
                                let mut when = Vec::new();
                                if xa.len() > 1 {
                                    when.push(TrackModel::choice(*a, i));
                                }
                                if xb.len() > 1 {
                                    when.push(TrackModel::choice(*b, j));
                                }
                                for slot in 0..self.slots {
                                    let name = format!("{}_{slot}", symbol(net));
                                    writeln!(w, "(assert (not (and {} join_{a}_{slot} join_{b}_{slot} (not m1_{name}))))", when.join(" ")).unwrap();
                                }
                            }
                        }
                    }
                }
            }
        }

        // trunks of different nets on one track
        let names: Vec<String> = self.routed.keys().flat_map(|net| (0..self.slots).map(move |slot| format!("{}_{slot}", symbol(net)))).collect();
        let apart = 2 * s.trunk_end + s.metal2_space;
        let half = tech.rules.m1_a / 2;
        let apart_metal1 = 2 * half + s.metal1_space;
        for (i, a) in names.iter().enumerate() {
            for b in names.iter().skip(i + 1) {
                // two trunks of one net on one track keep apart like those of two nets; a terminal joins both instead
                writeln!(
                    w,
                    "(assert (=> (and used_{a} used_{b} (= track_{a} track_{b}) (not m1_{a}) (not m1_{b})) (or (<= (+ right_{a} {apart}) left_{b}) (<= (+ right_{b} {apart}) left_{a}))))"
                )
                .unwrap();
                writeln!(
                    w,
                    "(assert (=> (and used_{a} used_{b} (= track_{a} track_{b}) m1_{a} m1_{b}) (or (<= (+ right_{a} {apart_metal1}) left_{b}) (<= (+ right_{b} {apart_metal1}) left_{a}))))"
                )
                .unwrap();
            }
        }

        // straps within reach of every point of the tie band
        let reach = tech.strap_reach();
        let columns = &plan.strap_columns;
        for (index, _) in columns.iter().enumerate() {
            writeln!(w, "(declare-const strap_{index} Bool)").unwrap();
        }
        let first: Vec<String> = columns.iter().enumerate().filter(|(_, (x, _))| *x <= reach).map(|(index, _)| format!("strap_{index}")).collect();
        writeln!(w, "(assert (or false {}))", first.join(" ")).unwrap();
        for (index, (x, _)) in columns.iter().enumerate() {
            if *x >= plan.width - reach {
                continue;
            }
            let next: Vec<String> = columns
                .iter()
                .enumerate()
                .filter(|(_, (other, _))| *other > *x && *other - *x <= 2 * reach)
                .map(|(other, _)| format!("strap_{other}"))
                .collect();
            writeln!(w, "(assert (=> strap_{index} (or false {})))", next.join(" ")).unwrap();
        }

        // Metal1 trunks keep clear of every other piece of Metal1
        let space = s.metal1_space;
        for (net, _) in &self.routed {
            for slot in 0..self.slots {
                let name = format!("{}_{slot}", symbol(net));
                let (x0, x1) = (format!("(- left_{name} {half})"), format!("(+ right_{name} {half})"));
                let y = format!("(* {} track_{name})", t.track_pitch);
                let (y0, y1) = (format!("(- {y} {half})"), format!("(+ {y} {half})"));
                for element in &self.elements {
                    if let (Extent::Landing(other), true) = (&element.y, element.net == *net) {
                        if *other == slot {
                            continue;
                        }
                    }
                    let (el, eh) = self.y_terms(element);
                    for (place, (e0, e1)) in element.xs.iter().enumerate() {
                        let mut when = vec![format!("used_{name}"), format!("m1_{name}")];
                        when.extend(self.stands(element, place));
                        let apart = format!(
                            "(or (>= (- {e0} {x1}) {space}) (>= (- {x0} {e1}) {space}) (>= (- {el} {y1}) {space}) (>= (- {y0} {eh}) {space}))"
                        );
                        let rule = if element.net == *net {
                            format!("(or {apart} (and (<= {e0} {x1}) (>= {e1} {x0}) (<= {el} {y1}) (>= {eh} {y0})))")
                        } else {
                            apart
                        };
                        writeln!(w, "(assert (=> (and {}) {rule}))", when.join(" ")).unwrap();
                    }
                }
            }
        }

        // Metal1 spacing between elements of different terminals
        for (i, a) in self.elements.iter().enumerate() {
            for b in &self.elements[i + 1..] {
                if a.terminal.is_some() && a.terminal == b.terminal || a.terminal.is_none() && b.terminal.is_none() {
                    continue;
                }
                for (pa, (a0, a1)) in a.xs.iter().enumerate() {
                    for (pb, (b0, b1)) in b.xs.iter().enumerate() {
                        let x_gap = (b0 - a1).max(a0 - b1);
                        let Some(need) = y_gap(x_gap, s.metal1_space) else { continue };
                        let (al, ah) = self.y_terms(a);
                        let (bl, bh) = self.y_terms(b);
                        let mut when = self.stands(a, pa);
                        when.extend(self.stands(b, pb));
                        let apart = format!("(or (>= (- {bl} {ah}) {need}) (>= (- {al} {bh}) {need}))");
                        // pieces of one net may also merge where they overlap
                        let rule = if a.net == b.net && x_gap <= 0 { format!("(or {apart} (and (<= {al} {bh}) (<= {bl} {ah})))") } else { apart };
                        if when.is_empty() {
                            writeln!(w, "(assert {rule})").unwrap();
                        } else {
                            writeln!(w, "(assert (=> (and {}) {rule}))", when.join(" ")).unwrap();
                        }
                    }
                }
            }
        }

        // poly bars of pads in one gate row keep apart
        self.poly_rules(w);
        writeln!(w, "(check-sat)").unwrap();
        out
    }

    /// A bar joins a group's gates to its pad; bars of different nets in one row keep Gat.b apart.
    fn poly_rules(&self, w: &mut String) {
        let tech = self.tech;
        let r = &tech.rules;
        let half_pad = tech.poly_pad() / 2;
        let plan = self.plan;
        let mut bars: Vec<(usize, Polarity, String, Vec<(i64, i64)>)> = Vec::new();
        for (index, terminal) in plan.terminals.iter().enumerate() {
            if let Access::Pad { groups, candidates, .. } = &terminal.access {
                for group in groups {
                    let group = &plan.groups[*group];
                    let low = group.gates.iter().min().unwrap() - r.gat_a / 2;
                    let high = group.gates.iter().max().unwrap() + r.gat_a / 2;
                    let spans = candidates.iter().map(|x| (low.min(x - half_pad), high.max(x + half_pad))).collect();
                    bars.push((index, group.polarity, group.net.clone(), spans));
                }
            }
        }
        for (i, (ta, pa, na, sa)) in bars.iter().enumerate() {
            for (tb, pb, nb, sb) in &bars[i + 1..] {
                if pa != pb || na == nb {
                    continue;
                }
                for (k, (a0, a1)) in sa.iter().enumerate() {
                    for (l, (b0, b1)) in sb.iter().enumerate() {
                        if (b0 - a1).max(a0 - b1) >= r.gat_b {
                            continue;
                        }
                        let mut when = Vec::new();
                        if sa.len() > 1 {
                            when.push(TrackModel::choice(*ta, k));
                        }
                        if sb.len() > 1 {
                            when.push(TrackModel::choice(*tb, l));
                        }
                        writeln!(w, "(assert (not (and true {})))", when.join(" ")).unwrap();
                    }
                }
            }
        }
    }

    /// The routing of a solution, with every net joined and every rule of the model kept.
    pub fn read_solution(&self, path: &Path) -> Result<Routing> {
        let solutions = solution::read(path)?;
        let first = &solutions[0];
        let int = |name: &str| first.int(name);
        let boolean = |name: &str| first.boolean(name);
        let plan = self.plan;
        let mut places_found = Vec::new();
        let mut posts = Vec::new();
        let mut joins = vec![Vec::new(); plan.terminals.len()];
        for (index, terminal) in plan.terminals.iter().enumerate() {
            let x = int(&format!("x_{index}"))?;
            if !places(&terminal.access).contains(&x) {
                return Err(Error::at(path, format!("terminal {index} of {} stands at {x}, which is none of its places", terminal.net)));
            }
            places_found.push(x);
            let (low, high) = (int(&format!("lo_{index}"))?, int(&format!("hi_{index}"))?);
            if low > terminal.fixed.0 || high < terminal.fixed.1 || high - low < self.sizes.post_least {
                return Err(Error::at(path, format!("the post of terminal {index} of {} does not cover its Metal1 or is too short", terminal.net)));
            }
            posts.push((low, high));
        }
        let mut trunks = BTreeMap::new();
        for (net, terminals) in &self.routed {
            let mut slots = Vec::new();
            for slot in 0..self.slots {
                let name = format!("{}_{slot}", symbol(net));
                if !boolean(&format!("used_{name}"))? {
                    slots.push(None);
                    continue;
                }
                let trunk = Trunk {
                    metal1: boolean(&format!("m1_{name}"))?,
                    track: int(&format!("track_{name}"))?,
                    left: int(&format!("left_{name}"))?,
                    right: int(&format!("right_{name}"))?,
                };
                if trunk.track < self.tracks.0 || trunk.track > self.tracks.1 || trunk.right - trunk.left < self.sizes.trunk_least {
                    return Err(Error::at(path, format!("trunk {slot} of {net} breaks the model's rules")));
                }
                for terminal in terminals {
                    if boolean(&format!("join_{terminal}_{slot}"))? {
                        joins[*terminal].push(slot);
                    }
                }
                slots.push(Some(trunk));
            }
            if slots.iter().all(Option::is_none) {
                return Err(Error::at(path, format!("the net {net} has no trunk")));
            }
            for terminal in terminals {
                if joins[*terminal].is_empty() {
                    return Err(Error::at(path, format!("terminal {terminal} of {net} joins no trunk")));
                }
                for slot in &joins[*terminal] {
                    let trunk = slots[*slot].as_ref().expect("a joined slot is used");
                    let y = trunk.track * self.tech.template.track_pitch;
                    let reach = if trunk.metal1 { self.tech.rules.m1_a / 2 } else { self.sizes.landing };
                    let (low, high) = posts[*terminal];
                    if places_found[*terminal] < trunk.left || places_found[*terminal] > trunk.right || low > y - reach || high < y + reach {
                        return Err(Error::at(path, format!("terminal {terminal} of {net} does not reach its trunk")));
                    }
                }
            }
            // the used trunks must be joined into one tree through terminals that join two of them
            let used: Vec<usize> = (0..self.slots).filter(|slot| slots[*slot].is_some()).collect();
            let mut reached = vec![used[0]];
            let mut grown = true;
            while grown {
                grown = false;
                for terminal in terminals {
                    let list = &joins[*terminal];
                    if list.iter().any(|slot| reached.contains(slot)) {
                        for slot in list {
                            if !reached.contains(slot) {
                                reached.push(*slot);
                                grown = true;
                            }
                        }
                    }
                }
            }
            if reached.len() != used.len() {
                return Err(Error::at(path, format!("the trunks of {net} are not all joined")));
            }
            trunks.insert(net.clone(), slots);
        }
        let mut bars = Vec::new();
        for (index, terminal) in plan.terminals.iter().enumerate() {
            let mut chosen = Vec::new();
            for place in 0..terminal.bars.len() {
                if boolean(&TrackModel::bar(index, place))? {
                    chosen.push(place);
                }
            }
            match (terminal.bars.is_empty(), chosen.as_slice()) {
                (true, _) => bars.push(None),
                (false, [one]) => bars.push(Some(*one)),
                (false, _) => return Err(Error::at(path, format!("terminal {index} of {} has no single pin bar", terminal.net))),
            }
        }
        let mut straps = Vec::new();
        for index in 0..plan.strap_columns.len() {
            if boolean(&format!("strap_{index}"))? {
                straps.push(index);
            }
        }
        if straps.is_empty() {
            return Err(Error::at(path, "no strap joins the tie band to VDD"));
        }
        Ok(Routing { trunks, places: places_found, posts, joins, straps, bars })
    }
}

pub fn symbol(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect()
}

/// A rectangle of a trunk, on Metal1 or Metal2.
pub fn trunk_rect(tech: &Tech, sizes: &Sizes, trunk: &Trunk) -> Rect {
    let y = trunk.track * tech.template.track_pitch;
    if trunk.metal1 {
        let half = tech.rules.m1_a / 2;
        Rect::new(trunk.left - half, y - half, trunk.right + half, y + half)
    } else {
        Rect::new(trunk.left - sizes.trunk_end, y - sizes.trunk_half, trunk.right + sizes.trunk_end, y + sizes.trunk_half)
    }
}
