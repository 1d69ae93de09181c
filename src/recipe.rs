// Cell recipe

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{read_text, Error, Result};
use crate::spice::{self, Schematic};
use crate::tech::Tech;

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Logic,
    Tap,
    Fill,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Direction {
    Input,
    Output,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Stage {
    pub name: String,
    pub devices: Vec<String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pin {
    pub direction: Direction,
    pub track: i64,
    #[serde(default)]
    pub function: Option<String>,
}

/// The storage nodes of one latch of one bit, and the pairs of them that one strike must not reach together.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Storage {
    pub bit: i64,
    pub latch: String,
    pub nodes: Vec<String>,
    #[serde(default)]
    pub pairs: Vec<[String; 2]>,
}

/// What the drawn cell adds to the row model's least width, and whether its routing may use Metal3.
#[derive(Clone, Debug, Default, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Routing {
    #[serde(default)]
    pub sites: i64,
    #[serde(default)]
    pub metal3: bool,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Recipe {
    pub cell: String,
    pub kind: Kind,
    #[serde(default, rename = "stage")]
    pub stages: Vec<Stage>,
    /// Refused: the row model searches every order of the stages.
    #[serde(default)]
    pub order: Option<toml::Value>,
    #[serde(default)]
    pub fold: BTreeMap<String, i64>,
    #[serde(default)]
    pub pins: BTreeMap<String, Pin>,
    #[serde(default)]
    pub storage: Vec<Storage>,
    #[serde(default)]
    pub routing: Routing,
}

impl Recipe {
    pub fn storage_nets(&self) -> Vec<&str> {
        self.storage.iter().flat_map(|one| one.nodes.iter().map(String::as_str)).collect()
    }
}

pub const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

/// A cell's inputs: where they are, what they say.
pub struct Source {
    pub recipe_path: PathBuf,
    pub recipe: Recipe,
    pub schematic: Schematic,
}

impl Source {
    pub fn load(cells: &Path, name: &str, tech: &Tech) -> Result<Source> {
        let folder = cells.join(name);
        let recipe_path = folder.join("recipe.toml");
        let schematic_path = folder.join(format!("{name}.spice"));
        let recipe = read(&recipe_path)?;
        let schematic = spice::read(&schematic_path)?;
        check(&recipe, &recipe_path, &schematic, tech)?;
        if recipe.cell != name || schematic.name != name {
            return Err(Error::at(
                &recipe_path,
                format!("the folder {name} holds the recipe of {} and the schematic of {}", recipe.cell, schematic.name),
            ));
        }
        Ok(Source { recipe_path, recipe, schematic })
    }

    /// Fingers of each device: the recipe's fold, else the schematic's ng, else one.
    pub fn fingers(&self, device: &str) -> i64 {
        let written = self.schematic.devices.iter().find(|one| one.name == device).and_then(|one| one.fingers);
        self.recipe.fold.get(device).copied().or(written).unwrap_or(1)
    }
}

pub fn read(path: &Path) -> Result<Recipe> {
    toml::from_str(&read_text(path)?).map_err(|error| Error::at(path, format!("cannot parse: {}", error.message())))
}

pub fn check(recipe: &Recipe, path: &Path, schematic: &Schematic, tech: &Tech) -> Result<()> {
    let fail = |message: String| Err(Error::at(path, message));
    let devices: BTreeMap<&str, &spice::Device> = schematic.devices.iter().map(|one| (one.name.as_str(), one)).collect();
    for supply in SUPPLIES {
        if !schematic.ports.iter().any(|port| port == supply) {
            return fail(format!("the schematic has no port {supply}"));
        }
    }
    if recipe.order.is_some() {
        return fail("the key order is no longer read, because the row model searches every order of the stages; remove it".into());
    }
    if recipe.routing.sites < 0 {
        return fail(format!("[routing] sites = {}; the sites added to the least width are 0 or more", recipe.routing.sites));
    }
    match recipe.kind {
        Kind::Tap | Kind::Fill => {
            if !recipe.stages.is_empty() || !devices.is_empty() {
                return fail(format!("a {:?} cell has no stages and no devices", recipe.kind).to_lowercase());
            }
            if schematic.ports.len() != 2 {
                return fail("a tap or fill cell has the ports VDD and VSS only".into());
            }
            return Ok(());
        }
        Kind::Logic => {
            if recipe.stages.is_empty() {
                return fail("a logic cell needs at least one [[stage]]".into());
            }
        }
    }

    let mut placed: BTreeMap<&str, &str> = BTreeMap::new();
    for stage in &recipe.stages {
        if stage.devices.is_empty() {
            return fail(format!("stage {} names no device", stage.name));
        }
        for name in &stage.devices {
            if !devices.contains_key(name.as_str()) {
                return fail(format!("stage {} names the device {name}, which the schematic does not hold", stage.name));
            }
            if let Some(other) = placed.insert(name, &stage.name) {
                return fail(format!("the device {name} is in stage {other} and in stage {}", stage.name));
            }
        }
        if !channel_connected(&stage.devices, &devices) {
            return fail(format!("stage {} is not channel-connected", stage.name));
        }
    }
    if let Some(name) = devices.keys().find(|name| !placed.contains_key(*name)) {
        return fail(format!("the device {name} is in no stage"));
    }
    for (name, count) in &recipe.fold {
        let Some(device) = devices.get(name.as_str()) else {
            return fail(format!("[fold] names the device {name}, which the schematic does not hold"));
        };
        if *count < 1 {
            return fail(format!("[fold] {name} = {count}; a device has one finger or more"));
        }
        if let Some(written) = device.fingers {
            if written != *count {
                return fail(format!("[fold] {name} = {count}, and the schematic writes ng={written}"));
            }
        }
        if device.width % (*count * tech.grid) != 0 {
            return fail(format!("{name} of {} nm does not split into {count} fingers on the grid", device.width));
        }
    }
    for device in devices.values() {
        let body = match device.polarity {
            spice::Polarity::N => "VSS",
            spice::Polarity::P => "VDD",
        };
        if device.body != body {
            return fail(format!("{} has its body on {}; the template ties it to {body}", device.name, device.body));
        }
        if device.length != tech.rules.gat_a {
            return fail(format!("{} has l = {} nm; the template draws {} nm gates", device.name, device.length, tech.rules.gat_a));
        }
    }

    let signals: BTreeSet<&str> =
        schematic.ports.iter().map(String::as_str).filter(|port| !SUPPLIES.contains(port)).collect();
    for port in &signals {
        if !recipe.pins.contains_key(*port) {
            return fail(format!("the port {port} has no entry in [pins]"));
        }
    }
    let template = &tech.template;
    for (name, pin) in &recipe.pins {
        if !signals.contains(name.as_str()) {
            return fail(format!("[pins] names {name}, which is no signal port of the schematic"));
        }
        match (pin.direction, &pin.function) {
            (Direction::Output, None) => return fail(format!("output {name} has no function")),
            (Direction::Input, Some(_)) => return fail(format!("input {name} has a function")),
            _ => {}
        }
        if pin.track < template.first_signal_track || pin.track > template.last_signal_track {
            return fail(format!(
                "pin {name} is on track {}; signal pins lie on tracks {} to {}",
                pin.track, template.first_signal_track, template.last_signal_track
            ));
        }
    }

    let nets: BTreeSet<&str> = schematic
        .devices
        .iter()
        .flat_map(|one| [one.drain.as_str(), one.gate.as_str(), one.source.as_str()])
        .collect();
    for (index, held) in recipe.storage.iter().enumerate() {
        if recipe.storage[..index].iter().any(|other| other.bit == held.bit && other.latch == held.latch) {
            return fail(format!("[[storage]] names the {} latch of bit {} twice", held.latch, held.bit));
        }
        for net in &held.nodes {
            if !nets.contains(net.as_str()) {
                return fail(format!("[[storage]] of bit {} names the net {net}, which no device of the schematic touches", held.bit));
            }
        }
        for pair in &held.pairs {
            if pair.iter().any(|net| !held.nodes.contains(net)) || pair[0] == pair[1] {
                return fail(format!("[[storage]] of bit {} pairs {} and {}, which are not two of its nodes", held.bit, pair[0], pair[1]));
            }
        }
    }
    Ok(())
}

/// Whether the devices form one group through shared source and drain nets other than the supplies.
fn channel_connected(names: &[String], devices: &BTreeMap<&str, &spice::Device>) -> bool {
    let mut reached = vec![false; names.len()];
    reached[0] = true;
    let mut changed = true;
    while changed {
        changed = false;
        for i in 0..names.len() {
            if reached[i] {
                continue;
            }
            let one = devices[names[i].as_str()];
            let touches = (0..names.len()).filter(|j| reached[*j]).any(|j| {
                let other = devices[names[j].as_str()];
                [&one.drain, &one.source].iter().any(|net| {
                    !SUPPLIES.contains(&net.as_str()) && (**net == other.drain || **net == other.source)
                })
            });
            if touches {
                reached[i] = true;
                changed = true;
            }
        }
    }
    reached.iter().all(|one| *one)
}
