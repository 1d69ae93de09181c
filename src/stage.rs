// Stage model: device order and orientation inside one stage

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use crate::error::{Error, Result};
use crate::solution;
use crate::recipe::{Source, SUPPLIES};
use crate::spice::Polarity;
use crate::tech::{NetKind, Tech};

#[derive(Clone, Debug)]
pub struct Finger {
    pub id: String,
    pub device: String,
    pub polarity: Polarity,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub width: i64,
}

#[derive(Clone, Debug)]
pub struct StageModel {
    pub cell: String,
    pub stage: String,
    pub fingers: Vec<Finger>,
    pub nets: Vec<String>,
    pub kinds: BTreeMap<String, NetKind>,
    pub tech: Tech,
}

/// One placed finger of a variant.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placed {
    pub column: i64,
    pub flipped: bool,
}

/// One minimum-width order of a stage, read back from the solver.
#[derive(Clone, Debug)]
pub struct Variant {
    pub placed: BTreeMap<String, Placed>,
    /// Gate centre of each column, from the stage's left side, in nm.
    pub columns: Vec<i64>,
    pub width: i64,
    pub sites: i64,
    /// (left, right) end nets of the NMOS and PMOS rows.
    pub ends: BTreeMap<Polarity, (String, String)>,
}

/// A finger as drawn in a row: its gate centre and orientation.
#[derive(Clone, Debug)]
pub struct RowFinger {
    pub finger: Finger,
    pub flipped: bool,
    pub x: i64,
}

/// What a neighbour in the row sees of one row of a variant.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct RowEdge {
    pub first_x: i64,
    pub last_x: i64,
    pub left_net: String,
    pub right_net: String,
    pub left_gate: String,
    pub right_gate: String,
    pub left_width: i64,
    pub right_width: i64,
    pub left_offset: i64,
    pub right_offset: i64,
}

fn symbol(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect()
}

pub fn row_name(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "n",
        Polarity::P => "p",
    }
}

impl Finger {
    pub fn left(&self, flipped: bool) -> &str {
        if flipped {
            &self.drain
        } else {
            &self.source
        }
    }

    pub fn right(&self, flipped: bool) -> &str {
        if flipped {
            &self.source
        } else {
            &self.drain
        }
    }
}

/// How each diffusion net of a cell is drawn: supplies, nets that join two diffusions of one row and nothing else,
/// and the rest.
pub fn net_kinds(source: &Source) -> BTreeMap<String, NetKind> {
    let mut kinds = BTreeMap::new();
    let ports: BTreeSet<&str> = source.schematic.ports.iter().map(String::as_str).collect();
    let gates: BTreeSet<&str> = source.schematic.devices.iter().map(|one| one.gate.as_str()).collect();
    let storage: BTreeSet<&str> = source.recipe.storage_nets().into_iter().collect();
    let mut users: BTreeMap<&str, Vec<(Polarity, &str)>> = BTreeMap::new();
    for one in &source.schematic.devices {
        users.entry(one.drain.as_str()).or_default().push((one.polarity, one.name.as_str()));
        users.entry(one.source.as_str()).or_default().push((one.polarity, one.name.as_str()));
    }
    let stage_of: BTreeMap<&str, &str> = source
        .recipe
        .stages
        .iter()
        .flat_map(|stage| stage.devices.iter().map(move |device| (device.as_str(), stage.name.as_str())))
        .collect();
    for (net, list) in users {
        let kind = if SUPPLIES.contains(&net) {
            NetKind::Supply
        } else if list.len() == 2
            && list.iter().all(|(_, device)| source.fingers(device) == 1)
            && list[0].0 == list[1].0
            && list[0].1 != list[1].1
            && stage_of.get(list[0].1) == stage_of.get(list[1].1)
            && !ports.contains(net)
            && !gates.contains(net)
            && !storage.contains(net)
        {
            NetKind::Internal
        } else {
            NetKind::Signal
        };
        kinds.insert(net.to_string(), kind);
    }
    kinds
}

impl StageModel {
    pub fn new(source: &Source, stage_name: &str, tech: &Tech) -> Result<StageModel> {
        let stage = source
            .recipe
            .stages
            .iter()
            .find(|one| one.name == stage_name)
            .ok_or_else(|| Error::at(&source.recipe_path, format!("no stage {stage_name}")))?;
        let mut fingers = Vec::new();
        let mut used = BTreeSet::new();
        for name in &stage.devices {
            let device = source.schematic.devices.iter().find(|one| &one.name == name).expect("checked by the recipe");
            let count = source.fingers(name);
            for index in 0..count {
                let mut id = format!("{}_{}", symbol(name), index);
                while !used.insert(id.clone()) {
                    id.push('_');
                }
                fingers.push(Finger {
                    id,
                    device: name.clone(),
                    polarity: device.polarity,
                    drain: device.drain.clone(),
                    gate: device.gate.clone(),
                    source: device.source.clone(),
                    width: device.width / count,
                });
            }
        }
        let nets: BTreeSet<String> = fingers.iter().flat_map(|one| [one.drain.clone(), one.source.clone()]).collect();
        Ok(StageModel {
            cell: source.recipe.cell.clone(),
            stage: stage_name.to_string(),
            fingers,
            nets: nets.into_iter().collect(),
            kinds: net_kinds(source),
            tech: tech.clone(),
        })
    }

    pub fn row(&self, polarity: Polarity) -> Vec<&Finger> {
        self.fingers.iter().filter(|one| one.polarity == polarity).collect()
    }

    pub fn rows(&self) -> Vec<Polarity> {
        [Polarity::N, Polarity::P].into_iter().filter(|polarity| !self.row(*polarity).is_empty()).collect()
    }

    pub fn kind(&self, net: &str) -> NetKind {
        self.kinds.get(net).copied().unwrap_or(NetKind::Signal)
    }

    fn net_id(&self, net: &str) -> usize {
        self.nets.iter().position(|one| one == net).expect("net of the stage") + 1
    }

    /// What tells two orders apart for a neighbour: the nets at the two ends of each row.
    pub fn order_symbols(&self) -> Vec<String> {
        self.rows()
            .into_iter()
            .flat_map(|polarity| {
                let name = row_name(polarity);
                [format!("end_{name}_left"), format!("end_{name}_right")]
            })
            .collect()
    }

    /// The model in SMT-LIB 2. Lengths are in nm; the objective is the width in sites.
    pub fn smt(&self) -> String {
        let tech = &self.tech;
        let mut out = String::new();
        let w = &mut out;
        writeln!(w, "; stage model of {} stage {}", self.cell, self.stage).unwrap();
        writeln!(w, "; written by opril model; lengths in nm").unwrap();
        for (index, net) in self.nets.iter().enumerate() {
            writeln!(w, "; net {} = {} ({:?})", index + 1, net, self.kind(net)).unwrap();
        }
        writeln!(w, "(set-info :source |opril stage model {} {}|)", self.cell, self.stage).unwrap();
        writeln!(w, "(set-info :opril-enumerate \"{}\")", self.order_symbols().join(" ")).unwrap();
        writeln!(w, "(set-logic QF_LIA)").unwrap();

        // order variables
        for one in &self.fingers {
            writeln!(w, "(declare-const col_{} Int)", one.id).unwrap();
            writeln!(w, "(declare-const flip_{} Bool)", one.id).unwrap();
        }

        // nets and contact offsets at each side of each finger
        let offset = |net: &str| tech.end_offset(self.kind(net));
        for one in &self.fingers {
            let (drain, source) = (self.net_id(&one.drain), self.net_id(&one.source));
            writeln!(w, "(define-fun left_{0} () Int (ite flip_{0} {1} {2}))", one.id, drain, source).unwrap();
            writeln!(w, "(define-fun right_{0} () Int (ite flip_{0} {2} {1}))", one.id, drain, source).unwrap();
            writeln!(w, "(define-fun offl_{0} () Int (ite flip_{0} {1} {2}))", one.id, offset(&one.drain), offset(&one.source)).unwrap();
            writeln!(w, "(define-fun offr_{0} () Int (ite flip_{0} {2} {1}))", one.id, offset(&one.drain), offset(&one.source)).unwrap();
        }

        let reach = tech.rules.cnt_a / 2 + tech.rules.cnt_c;
        let rows = self.rows();
        let columns = rows.iter().map(|polarity| self.row(*polarity).len()).max().unwrap_or(0);
        for polarity in &rows {
            let row = self.row(*polarity);
            let count = row.len();
            let name = row_name(*polarity);
            writeln!(w, "; {name} row of {count} fingers").unwrap();
            for one in &row {
                writeln!(w, "(assert (and (<= 0 col_{0}) (< col_{0} {count})))", one.id).unwrap();
            }
            if count > 1 {
                let all: Vec<String> = row.iter().map(|one| format!("col_{}", one.id)).collect();
                writeln!(w, "(assert (distinct {}))", all.join(" ")).unwrap();
            }

            // fingers of one device in order, since they are alike
            for pair in row.windows(2) {
                if pair[0].device == pair[1].device {
                    writeln!(w, "(assert (< col_{} col_{}))", pair[0].id, pair[1].id).unwrap();
                }
            }

            // pitch between neighbouring columns
            for column in 0..count.saturating_sub(1) {
                writeln!(w, "(declare-const cost_{name}_{column} Int)").unwrap();
                for left in &row {
                    for right in &row {
                        if left.id == right.id {
                            continue;
                        }
                        let same = left.gate == right.gate;
                        let share = format!(
                            "(ite flip_{} {} {})",
                            left.id,
                            tech.share_pitch(self.kind(&left.source), same),
                            tech.share_pitch(self.kind(&left.drain), same)
                        );
                        let broken = format!("(+ offr_{} offl_{} {})", left.id, right.id, 2 * reach + tech.rules.act_b);
                        let cost = if left.width == right.width {
                            format!("(ite (= right_{} left_{}) {share} {broken})", left.id, right.id)
                        } else {
                            broken
                        };
                        writeln!(
                            w,
                            "(assert (=> (and (= col_{} {column}) (= col_{} {})) (= cost_{name}_{column} {cost})))",
                            left.id,
                            right.id,
                            column + 1
                        )
                        .unwrap();
                    }
                }
            }

            // nets and contact offsets at the row's two ends
            for declared in ["end_{}_left", "end_{}_right", "off_{}_left", "off_{}_right"] {
                writeln!(w, "(declare-const {} Int)", declared.replace("{}", name)).unwrap();
            }
            for one in &row {
                writeln!(w, "(assert (=> (= col_{0} 0) (and (= end_{1}_left left_{0}) (= off_{1}_left offl_{0}))))", one.id, name).unwrap();
                writeln!(
                    w,
                    "(assert (=> (= col_{0} {2}) (and (= end_{1}_right right_{0}) (= off_{1}_right offr_{0}))))",
                    one.id,
                    name,
                    count - 1
                )
                .unwrap();
            }
        }

        // gate centres
        let firsts: Vec<String> = rows
            .iter()
            .map(|polarity| format!("(+ off_{}_left {})", row_name(*polarity), tech.side_margin(*polarity == Polarity::P) + reach))
            .collect();
        writeln!(w, "(declare-const x_0 Int)").unwrap();
        writeln!(w, "(assert (= x_0 {}))", maximum(&firsts)).unwrap();
        for column in 0..columns.saturating_sub(1) {
            let costs: Vec<String> = rows
                .iter()
                .filter(|polarity| column + 1 < self.row(**polarity).len())
                .map(|polarity| format!("cost_{}_{column}", row_name(*polarity)))
                .collect();
            writeln!(w, "(declare-const x_{} Int)", column + 1).unwrap();
            writeln!(w, "(assert (= x_{} (+ x_{column} {})))", column + 1, maximum(&costs)).unwrap();
        }

        // width and sites
        let ends: Vec<String> = rows
            .iter()
            .map(|polarity| {
                let name = row_name(*polarity);
                format!(
                    "(+ x_{} off_{name}_right {})",
                    self.row(*polarity).len() - 1,
                    tech.side_margin(*polarity == Polarity::P) + reach
                )
            })
            .collect();
        let site = tech.template.site_width;
        writeln!(w, "(declare-const width Int)").unwrap();
        writeln!(w, "(assert (= width {}))", maximum(&ends)).unwrap();
        writeln!(w, "(declare-const sites Int)").unwrap();
        writeln!(w, "(assert (<= width (* {site} sites)))").unwrap();
        writeln!(w, "(assert (> width (* {site} (- sites 1))))").unwrap();
        writeln!(w, "(minimize sites)").unwrap();
        writeln!(w, "(check-sat)").unwrap();
        writeln!(w, "(get-objectives)").unwrap();
        out
    }

    /// Every variant of a solution file, in the file's order.
    pub fn read_solution(&self, path: &Path) -> Result<Vec<Variant>> {
        let solutions = solution::read(path)?;
        let columns = self.rows().iter().map(|polarity| self.row(*polarity).len()).max().unwrap_or(0);
        let mut variants = Vec::new();
        for (number, found) in solutions.iter().enumerate() {
            let int = |name: &str| found.int(name);
            let boolean = |name: &str| found.boolean(name);
            let mut placed = BTreeMap::new();
            for one in &self.fingers {
                let column = int(&format!("col_{}", one.id))?;
                let flipped = boolean(&format!("flip_{}", one.id))?;
                placed.insert(one.id.clone(), Placed { column, flipped });
            }
            let xs = (0..columns).map(|column| int(&format!("x_{column}"))).collect::<Result<Vec<_>>>()?;
            let mut ends = BTreeMap::new();
            for polarity in self.rows() {
                let name = row_name(polarity);
                let net = |id: i64| -> Result<String> {
                    self.nets
                        .get((id - 1) as usize)
                        .cloned()
                        .ok_or_else(|| Error::at(path, format!("solution {number} gives net number {id}, which the model lacks")))
                };
                ends.insert(polarity, (net(int(&format!("end_{name}_left"))?)?, net(int(&format!("end_{name}_right"))?)?));
            }
            let variant = Variant { placed, columns: xs, width: int("width")?, sites: int("sites")?, ends };
            self.check_variant(&variant, path, number)?;
            variants.push(variant);
        }
        Ok(variants)
    }

    /// A solution must be an order of this stage whose columns keep the pitch rules, whatever wrote it.
    fn check_variant(&self, variant: &Variant, path: &Path, number: usize) -> Result<()> {
        for polarity in self.rows() {
            let row = self.row(polarity);
            let mut seen: Vec<i64> = row.iter().map(|one| variant.placed[&one.id].column).collect();
            seen.sort();
            if seen != (0..row.len() as i64).collect::<Vec<_>>() {
                return Err(Error::at(path, format!("solution {number}: the {} row's columns are {seen:?}", row_name(polarity))));
            }
            let fingers = self.ordered(variant, polarity);
            for (index, pair) in fingers.windows(2).enumerate() {
                let need = self.pitch(pair[0].0, pair[0].1, pair[1].0, pair[1].1);
                let have = variant.columns[index + 1] - variant.columns[index];
                if have < need {
                    return Err(Error::at(path, format!("solution {number}: columns {index} and {} are {have} nm apart, under {need} nm", index + 1)));
                }
            }
        }
        if variant.sites * self.tech.template.site_width < variant.width || variant.width <= 0 {
            return Err(Error::at(path, format!("solution {number}: {} sites do not hold {} nm", variant.sites, variant.width)));
        }
        Ok(())
    }

    /// Least distance between the gates of two neighbouring fingers.
    pub fn pitch(&self, left: &Finger, left_flipped: bool, right: &Finger, right_flipped: bool) -> i64 {
        let tech = &self.tech;
        let net = left.right(left_flipped);
        if net == right.left(right_flipped) && left.width == right.width {
            tech.share_pitch(self.kind(net), left.gate == right.gate)
        } else {
            tech.break_pitch(tech.end_offset(self.kind(net)), tech.end_offset(self.kind(right.left(right_flipped))))
        }
    }

    /// Fingers of a row in column order, with their orientation.
    pub fn ordered<'a>(&'a self, variant: &Variant, polarity: Polarity) -> Vec<(&'a Finger, bool)> {
        let mut row: Vec<(&Finger, &Placed)> = self.row(polarity).into_iter().map(|one| (one, &variant.placed[&one.id])).collect();
        row.sort_by_key(|(_, placed)| placed.column);
        row.into_iter().map(|(one, placed)| (one, placed.flipped)).collect()
    }

    /// A row of a variant as drawn, mirrored about the stage's width if asked.
    pub fn row_fingers(&self, variant: &Variant, polarity: Polarity, mirrored: bool) -> Vec<RowFinger> {
        let mut found: Vec<RowFinger> = self
            .ordered(variant, polarity)
            .into_iter()
            .enumerate()
            .map(|(index, (finger, flipped))| RowFinger { finger: finger.clone(), flipped, x: variant.columns[index] })
            .collect();
        if mirrored {
            found.reverse();
            for one in &mut found {
                one.flipped = !one.flipped;
                one.x = variant.width - one.x;
            }
        }
        found
    }

    /// What a neighbour sees of one row of a variant.
    pub fn edge(&self, variant: &Variant, polarity: Polarity, mirrored: bool) -> Option<RowEdge> {
        let row = self.row_fingers(variant, polarity, mirrored);
        let (first, last) = (row.first()?, row.last()?);
        let left_net = first.finger.left(first.flipped).to_string();
        let right_net = last.finger.right(last.flipped).to_string();
        Some(RowEdge {
            first_x: first.x,
            last_x: last.x,
            left_offset: self.tech.end_offset(self.kind(&left_net)),
            right_offset: self.tech.end_offset(self.kind(&right_net)),
            left_net,
            right_net,
            left_gate: first.finger.gate.clone(),
            right_gate: last.finger.gate.clone(),
            left_width: first.finger.width,
            right_width: last.finger.width,
        })
    }

    /// Contact columns that a variant gives to signal nets; fewer means less diffusion on them.
    pub fn signal_columns(&self, variant: &Variant) -> usize {
        let mut count = 0;
        for polarity in self.rows() {
            let row = self.ordered(variant, polarity);
            for (index, (one, flipped)) in row.iter().enumerate() {
                let left = one.left(*flipped);
                let shared_left = index > 0 && row[index - 1].0.right(row[index - 1].1) == left;
                if !shared_left && self.kind(left) != NetKind::Supply {
                    count += 1;
                }
                let right = one.right(*flipped);
                if self.kind(right) == NetKind::Signal {
                    count += 1;
                }
            }
        }
        count
    }
}

pub fn maximum(terms: &[String]) -> String {
    match terms {
        [] => "0".to_string(),
        [one] => one.clone(),
        [first, rest @ ..] => {
            let tail = maximum(rest);
            format!("(ite (>= {first} {tail}) {first} {tail})")
        }
    }
}
