// Stage model: device order and orientation inside one stage

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use serde_json::Value;

use crate::error::{read_text, Error, Result};
use crate::recipe::{Source, SUPPLIES};
use crate::spice::Polarity;
use crate::tech::Tech;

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
    /// Nets that join two diffusions of one row and nothing else, so that they need no contact when shared.
    pub internal: BTreeSet<String>,
    pub site_width: i64,
    pub shared_contacted: i64,
    pub shared_plain: i64,
    pub broken: i64,
    pub end_nmos: i64,
    pub end_pmos: i64,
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

fn symbol(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() { c } else { '_' }).collect()
}

fn row_name(polarity: Polarity) -> &'static str {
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
        let internal = internal_nets(source, &fingers);
        Ok(StageModel {
            cell: source.recipe.cell.clone(),
            stage: stage_name.to_string(),
            fingers,
            nets: nets.into_iter().collect(),
            internal,
            site_width: tech.template.site_width,
            shared_contacted: tech.contacted_pitch(),
            shared_plain: tech.shared_pitch(),
            broken: tech.break_pitch(),
            end_nmos: tech.end_margin(false),
            end_pmos: tech.end_margin(true),
        })
    }

    pub fn row(&self, polarity: Polarity) -> Vec<&Finger> {
        self.fingers.iter().filter(|one| one.polarity == polarity).collect()
    }

    pub fn rows(&self) -> Vec<Polarity> {
        [Polarity::N, Polarity::P].into_iter().filter(|polarity| !self.row(*polarity).is_empty()).collect()
    }

    fn net_id(&self, net: &str) -> usize {
        self.nets.iter().position(|one| one == net).expect("net of the stage") + 1
    }

    fn shared_cost(&self, net: &str) -> i64 {
        if self.internal.contains(net) {
            self.shared_plain
        } else {
            self.shared_contacted
        }
    }

    fn end(&self, polarity: Polarity) -> i64 {
        match polarity {
            Polarity::N => self.end_nmos,
            Polarity::P => self.end_pmos,
        }
    }

    pub fn order_symbols(&self) -> Vec<String> {
        self.fingers.iter().flat_map(|one| [format!("col_{}", one.id), format!("flip_{}", one.id)]).collect()
    }

    /// The model in SMT-LIB 2. Lengths are in nm; the objective is the width in sites.
    pub fn smt(&self) -> String {
        let mut out = String::new();
        let w = &mut out;
        writeln!(w, "; stage model of {} stage {}", self.cell, self.stage).unwrap();
        writeln!(w, "; written by opril model; lengths in nm").unwrap();
        for (index, net) in self.nets.iter().enumerate() {
            let kind = if self.internal.contains(net) { "internal" } else { "contacted" };
            writeln!(w, "; net {} = {} ({kind})", index + 1, net).unwrap();
        }
        writeln!(w, "(set-info :source |opril stage model {} {}|)", self.cell, self.stage).unwrap();
        writeln!(w, "(set-info :opril-enumerate \"{}\")", self.order_symbols().join(" ")).unwrap();
        writeln!(w, "(set-logic QF_LIA)").unwrap();

        // order variables
        for one in &self.fingers {
            writeln!(w, "(declare-const col_{} Int)", one.id).unwrap();
            writeln!(w, "(declare-const flip_{} Bool)", one.id).unwrap();
        }

        // nets at each side of each finger
        for one in &self.fingers {
            let (drain, source) = (self.net_id(&one.drain), self.net_id(&one.source));
            writeln!(w, "(define-fun left_{0} () Int (ite flip_{0} {1} {2}))", one.id, drain, source).unwrap();
            writeln!(w, "(define-fun right_{0} () Int (ite flip_{0} {2} {1}))", one.id, drain, source).unwrap();
            writeln!(
                w,
                "(define-fun share_{0} () Int (ite flip_{0} {1} {2}))",
                one.id,
                self.shared_cost(&one.source),
                self.shared_cost(&one.drain)
            )
            .unwrap();
        }

        let rows = self.rows();
        let columns = rows.iter().map(|polarity| self.row(*polarity).len()).max().unwrap_or(0);
        for polarity in &rows {
            let row = self.row(*polarity);
            let count = row.len();
            let name = row_name(*polarity);
            writeln!(w, "; {} row of {count} fingers", name).unwrap();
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

            // cost between neighbouring columns
            for column in 0..count.saturating_sub(1) {
                writeln!(w, "(declare-const cost_{name}_{column} Int)").unwrap();
                for left in &row {
                    for right in &row {
                        if left.id == right.id {
                            continue;
                        }
                        let cost = if left.width == right.width {
                            format!("(ite (= right_{} left_{}) share_{} {})", left.id, right.id, left.id, self.broken)
                        } else {
                            self.broken.to_string()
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

            // nets at the row's two ends
            writeln!(w, "(declare-const end_{name}_left Int)").unwrap();
            writeln!(w, "(declare-const end_{name}_right Int)").unwrap();
            for one in &row {
                writeln!(w, "(assert (=> (= col_{0} 0) (= end_{1}_left left_{0})))", one.id, name).unwrap();
                writeln!(w, "(assert (=> (= col_{0} {2}) (= end_{1}_right right_{0})))", one.id, name, count - 1).unwrap();
            }
        }

        // gate centres
        let first = rows.iter().map(|polarity| self.end(*polarity)).max().unwrap_or(0);
        writeln!(w, "(declare-const x_0 Int)").unwrap();
        writeln!(w, "(assert (= x_0 {first}))").unwrap();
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
            .map(|polarity| format!("(+ x_{} {})", self.row(*polarity).len() - 1, self.end(*polarity)))
            .collect();
        writeln!(w, "(declare-const width Int)").unwrap();
        writeln!(w, "(assert (= width {}))", maximum(&ends)).unwrap();
        writeln!(w, "(declare-const sites Int)").unwrap();
        writeln!(w, "(assert (<= width (* {} sites)))", self.site_width).unwrap();
        writeln!(w, "(assert (> width (* {} (- sites 1))))", self.site_width).unwrap();
        writeln!(w, "(minimize sites)").unwrap();
        writeln!(w, "(check-sat)").unwrap();
        writeln!(w, "(get-objectives)").unwrap();
        out
    }

    /// Every variant of a solution file, in the file's order.
    pub fn read_solution(&self, path: &Path) -> Result<Vec<Variant>> {
        let text = read_text(path)?;
        let value: Value = serde_json::from_str(&text).map_err(|error| Error::at(path, format!("cannot parse: {error}")))?;
        let status = value.get("status").and_then(Value::as_str).unwrap_or("");
        if status != "optimal" {
            return Err(Error::at(path, format!("status is '{status}', not 'optimal'")));
        }
        let solutions = value
            .get("solutions")
            .and_then(Value::as_array)
            .filter(|list| !list.is_empty())
            .ok_or_else(|| Error::at(path, "no solutions"))?;
        let columns = self.rows().iter().map(|polarity| self.row(*polarity).len()).max().unwrap_or(0);
        let mut variants = Vec::new();
        for (number, solution) in solutions.iter().enumerate() {
            let int = |name: &str| -> Result<i64> {
                solution
                    .get(name)
                    .and_then(Value::as_i64)
                    .ok_or_else(|| Error::at(path, format!("solution {number} has no integer value for {name}")))
            };
            let boolean = |name: &str| -> Result<bool> {
                solution
                    .get(name)
                    .and_then(Value::as_bool)
                    .ok_or_else(|| Error::at(path, format!("solution {number} has no boolean value for {name}")))
            };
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
                let left = int(&format!("end_{name}_left"))?;
                let right = int(&format!("end_{name}_right"))?;
                let net = |id: i64| -> Result<String> {
                    self.nets
                        .get((id - 1) as usize)
                        .cloned()
                        .ok_or_else(|| Error::at(path, format!("solution {number} gives net number {id}, which the model lacks")))
                };
                ends.insert(polarity, (net(left)?, net(right)?));
            }
            let variant = Variant { placed, columns: xs, width: int("width")?, sites: int("sites")?, ends };
            self.check_variant(&variant, path, number)?;
            variants.push(variant);
        }
        Ok(variants)
    }

    /// A solution must be an order of this stage, whatever wrote it.
    fn check_variant(&self, variant: &Variant, path: &Path, number: usize) -> Result<()> {
        for polarity in self.rows() {
            let row = self.row(polarity);
            let mut seen: Vec<i64> = row.iter().map(|one| variant.placed[&one.id].column).collect();
            seen.sort();
            if seen != (0..row.len() as i64).collect::<Vec<_>>() {
                return Err(Error::at(path, format!("solution {number}: the {} row's columns are {seen:?}", row_name(polarity))));
            }
        }
        if variant.sites * self.site_width < variant.width || variant.width <= 0 {
            return Err(Error::at(path, format!("solution {number}: {} sites do not hold {} nm", variant.sites, variant.width)));
        }
        Ok(())
    }

    /// Fingers of a row in column order, with their orientation.
    pub fn ordered<'a>(&'a self, variant: &Variant, polarity: Polarity) -> Vec<(&'a Finger, bool)> {
        let mut row: Vec<(&Finger, &Placed)> = self.row(polarity).into_iter().map(|one| (one, &variant.placed[&one.id])).collect();
        row.sort_by_key(|(_, placed)| placed.column);
        row.into_iter().map(|(one, placed)| (one, placed.flipped)).collect()
    }

    /// Diffusion that a variant gives to signal nets, in contact columns; less is better.
    pub fn signal_columns(&self, variant: &Variant) -> usize {
        let mut count = 0;
        for polarity in self.rows() {
            let row = self.ordered(variant, polarity);
            for (index, (one, flipped)) in row.iter().enumerate() {
                let left = one.left(*flipped);
                let shared_left = index > 0 && row[index - 1].0.right(row[index - 1].1) == left;
                if !shared_left && !SUPPLIES.contains(&left) {
                    count += 1;
                }
                let right = one.right(*flipped);
                if !SUPPLIES.contains(&right) && !self.internal.contains(right) {
                    count += 1;
                }
            }
        }
        count
    }
}

fn maximum(terms: &[String]) -> String {
    match terms {
        [] => "0".to_string(),
        [one] => one.clone(),
        [first, rest @ ..] => {
            let tail = maximum(rest);
            format!("(ite (>= {first} {tail}) {first} {tail})")
        }
    }
}

/// Nets that touch exactly two diffusions, in one row of one stage, and no gate or port.
fn internal_nets(source: &Source, fingers: &[Finger]) -> BTreeSet<String> {
    let mut found = BTreeSet::new();
    let ports: BTreeSet<&str> = source.schematic.ports.iter().map(String::as_str).collect();
    let gates: BTreeSet<&str> = source.schematic.devices.iter().map(|one| one.gate.as_str()).collect();
    let storage: BTreeSet<&str> = source.recipe.storage.values().flatten().map(String::as_str).collect();
    let mut users: BTreeMap<&str, Vec<(Polarity, &str)>> = BTreeMap::new();
    for one in &source.schematic.devices {
        users.entry(one.drain.as_str()).or_default().push((one.polarity, one.name.as_str()));
        users.entry(one.source.as_str()).or_default().push((one.polarity, one.name.as_str()));
    }
    let here: BTreeSet<&str> = fingers.iter().map(|one| one.device.as_str()).collect();
    for (net, list) in users {
        let single_fingers = list.iter().all(|(_, device)| source.fingers(device) == 1);
        if list.len() == 2
            && single_fingers
            && list[0].0 == list[1].0
            && list[0].1 != list[1].1
            && list.iter().all(|(_, device)| here.contains(device))
            && !ports.contains(net)
            && !gates.contains(net)
            && !storage.contains(net)
        {
            found.insert(net.to_string());
        }
    }
    found
}
