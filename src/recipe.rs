// Cell recipe

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::error::{read_toml, Error, Result};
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
    /// Fingers of a device: the fold, else the schematic's ng, else one.
    pub fn fingers(&self, device: &spice::Device) -> i64 {
        self.fold.get(&device.name).copied().or(device.fingers).unwrap_or(1)
    }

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
        match self.schematic.devices.iter().find(|one| one.name == device) {
            Some(found) => self.recipe.fingers(found),
            None => self.recipe.fold.get(device).copied().unwrap_or(1),
        }
    }
}

pub fn read(path: &Path) -> Result<Recipe> {
    read_toml(path)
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
            return fail(format!("stage {} is neither channel-connected nor a complementary pair on one gate", stage.name));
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
    }
    for device in devices.values() {
        let fingers = recipe.fingers(device);
        check_sizes(device, fingers, schematic, tech)?;
        if recipe.fold.contains_key(&device.name) && device.width % (fingers * tech.grid) != 0 {
            return fail(format!("{} of {} nm does not split into {fingers} fingers on the grid", device.name, device.width));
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
        check_reach(name, pin, schematic, tech, recipe).map_err(|message| Error::at(path, message))?;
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

/// The device's length and finger width within the kit's ranges. The kit bounds one finger (w/ng), not the
/// whole device, and the template draws each finger as its own gate.
fn check_sizes(device: &spice::Device, fingers: i64, schematic: &Schematic, tech: &Tech) -> Result<()> {
    let um = |nm: f64| nm / 1000.0;
    let hint = |text: &str| if text.contains(|c: char| c.is_ascii_alphabetic()) { "" } else { " (a size without a unit is in metres)" };
    let here = |message: String| Err(Error::at(&schematic.path, format!("line {}: {}: {message}", device.line, device.name)));
    let (least, most) = tech.devices.length;
    if device.length < least || device.length > most {
        return here(format!(
            "l={} is {} um; the kit's sg13_lv devices take {} to {} um{}",
            device.length_text,
            um(device.length as f64),
            um(least as f64),
            um(most as f64),
            hint(&device.length_text)
        ));
    }
    let (least, most) = tech.devices.finger_width;
    if device.width < least * fingers || device.width > most * fingers {
        return here(format!(
            "w={} in {fingers} {} is {} um a finger; the kit's sg13_lv devices take {} to {} um a finger{}",
            device.width_text,
            if fingers == 1 { "finger" } else { "fingers" },
            um(device.width as f64 / fingers as f64),
            um(least as f64),
            um(most as f64),
            hint(&device.width_text)
        ));
    }
    Ok(())
}

/// Whether the pin reaches what its drawing needs: an input a gate pad on its track, which carries its pin bar,
/// and an output a riser from its NMOS to its PMOS diffusion, which carries its pin bar.
fn check_reach(
    name: &str,
    pin: &Pin,
    schematic: &Schematic,
    tech: &Tech,
    recipe: &Recipe,
) -> std::result::Result<(), String> {
    let template = &tech.template;
    let gated = |polarity: spice::Polarity| schematic.devices.iter().any(|one| one.polarity == polarity && one.gate == name);
    let diffused = |polarity: spice::Polarity| {
        schematic.devices.iter().any(|one| one.polarity == polarity && (one.drain == name || one.source == name))
    };
    match pin.direction {
        Direction::Input => {
            // pads of NMOS gates stand below the tie band, those of PMOS gates above it
            let row = if pin.track < template.tie_band_track {
                spice::Polarity::N
            } else if pin.track > template.tie_band_track {
                spice::Polarity::P
            } else {
                return Err(format!(
                    "input {name} is on track {}, the tie band's; an input's pin bar is its gate pad, below or above the band",
                    pin.track
                ));
            };
            if !gated(spice::Polarity::N) && !gated(spice::Polarity::P) {
                return Err(format!("input {name} reaches no gate; an input's pin bar is its gate pad, so it must drive at least one gate"));
            }
            if !gated(row) {
                return Err(format!(
                    "input {name} is on track {}, where it has no gate pad; it drives no {row:?}MOS gate",
                    pin.track
                ));
            }

            // a pad on the pin's track must clear the Activ of one of its gates
            let mut tracks: BTreeSet<i64> = BTreeSet::new();
            for device in schematic.devices.iter().filter(|one| one.polarity == row && one.gate == name) {
                tracks.extend(tech.pad_tracks(row, device.width / recipe.fingers(device)));
            }
            if !tracks.contains(&pin.track) {
                let list: Vec<String> = tracks.iter().map(|track| track.to_string()).collect();
                return Err(format!(
                    "input {name} is on track {}, where no pad of its {row:?}MOS gates keeps Gat.d and Cnt.e from their Activ; \
                     its pads may stand on tracks {}",
                    pin.track,
                    list.join(", ")
                ));
            }
        }
        Direction::Output => {
            if !diffused(spice::Polarity::N) && !diffused(spice::Polarity::P) {
                return Err(format!(
                    "output {name} reaches no drain or source; an output's pin bar lies on its contact column or on its riser between the rows"
                ));
            }
        }
    }
    Ok(())
}

/// Whether the devices form one group through shared source and drain nets other than the supplies, or through
/// an NMOS and a PMOS gate on one net, as in a tie cell, whose two devices share no diffusion.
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
                let complementary = one.polarity != other.polarity && one.gate == other.gate;
                complementary
                    || [&one.drain, &one.source].iter().any(|net| {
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

#[cfg(test)]
mod tests {
    use super::*;

    fn tech() -> Tech {
        Tech::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tech")).unwrap()
    }

    /// The recipe check of a schematic and recipe given as text, with the message of its refusal.
    fn checked(schematic: &str, recipe: &str) -> std::result::Result<(), String> {
        let schematic = spice::parse(schematic, Path::new("c.spice")).unwrap();
        let recipe: Recipe = toml::from_str(recipe).unwrap();
        let result = check(&recipe, Path::new("recipe.toml"), &schematic, &tech()).map_err(|error| error.to_string());
        println!("{result:?}");
        result
    }

    const INVERTER: &str = "cell = \"c\"\nkind = \"logic\"\n[[stage]]\nname = \"inv\"\ndevices = [\"XN\", \"XP\"]\n\
        [pins.A]\ndirection = \"input\"\ntrack = 4\n[pins.Y]\ndirection = \"output\"\ntrack = 5\nfunction = \"!A\"\n";

    /// An inverter whose NMOS has the given sizes, on line 3 of its schematic.
    fn nmos_sized(sizes: &str, fold: &str) -> std::result::Result<(), String> {
        let schematic = format!(
            ".subckt c A Y VDD VSS\n* NMOS under test\nXN Y A VSS VSS sg13_lv_nmos {sizes}\nXP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n"
        );
        // the input stands over the PMOS, so that no NMOS width here moves its pad track
        checked(&schematic, &format!("{}{fold}", INVERTER.replace("track = 4", "track = 6")))
    }

    #[test]
    fn width_without_unit_names_line_and_value() {
        let message = nmos_sized("w=2.24 l=0.13u", "").unwrap_err();
        assert!(message.starts_with("c.spice: line 3: XN: w=2.24 in 1 finger is 2240000 um a finger"), "{message}");
        assert!(message.ends_with("(a size without a unit is in metres)"), "{message}");
    }

    #[test]
    fn finger_width_at_the_least() {
        assert!(nmos_sized("w=0.15u l=0.13u", "").is_ok());
        let message = nmos_sized("w=0.145u l=0.13u", "").unwrap_err();
        assert!(message.starts_with("c.spice: line 3: XN: w=0.145u in 1 finger is 0.145 um a finger"), "{message}");
        assert!(nmos_sized("w=0.3u l=0.13u ng=2", "").is_ok());
        let message = nmos_sized("w=0.29u l=0.13u ng=2", "").unwrap_err();
        assert!(message.contains("line 3: XN: w=0.29u in 2 fingers is 0.145 um a finger"), "{message}");
    }

    #[test]
    fn finger_width_at_the_most() {
        assert!(nmos_sized("w=10u l=0.13u", "").is_ok());
        let message = nmos_sized("w=10.005u l=0.13u", "").unwrap_err();
        assert!(message.contains("line 3: XN: w=10.005u in 1 finger is 10.005 um a finger"), "{message}");
        assert!(nmos_sized("w=20u l=0.13u ng=2", "").is_ok());
        assert!(nmos_sized("w=20.01u l=0.13u ng=2", "").unwrap_err().contains("line 3: XN: w=20.01u in 2 fingers"));
    }

    #[test]
    fn fold_sets_the_finger_width() {
        assert!(nmos_sized("w=20u l=0.13u", "[fold]\nXN = 2\n").is_ok());
        assert!(nmos_sized("w=20u l=0.13u", "").unwrap_err().contains("line 3: XN: w=20u in 1 finger is 20 um a finger"));
    }

    #[test]
    fn length_outside_the_kit_names_its_line() {
        let message = nmos_sized("w=0.74u l=0.125u", "").unwrap_err();
        assert!(message.starts_with("c.spice: line 3: XN: l=0.125u is 0.125 um; the kit's sg13_lv devices take 0.13 to 10 um"), "{message}");
        assert!(nmos_sized("w=0.74u l=10.005u", "").unwrap_err().starts_with("c.spice: line 3: XN: l=10.005u is 10.005 um"));
        let message = nmos_sized("w=0.74u l=0.13", "").unwrap_err();
        assert!(message.starts_with("c.spice: line 3: XN: l=0.13 is 130000 um") && message.ends_with("in metres)"), "{message}");
    }

    #[test]
    fn input_on_diffusion_only_is_refused() {
        let schematic = ".subckt c A Y VDD VSS\nXN Y VDD A VSS sg13_lv_nmos w=0.42u l=0.13u\nXP Y VSS A VDD sg13_lv_pmos w=0.64u l=0.13u\n.ends\n";
        let message = checked(schematic, &INVERTER.replace("!A", "A")).unwrap_err();
        assert_eq!(message, "recipe.toml: input A reaches no gate; an input's pin bar is its gate pad, so it must drive at least one gate");
    }

    /// An inverter with the input on a track, its PMOS of one finger of this width.
    fn input_over_pmos(track: i64, pmos: &str) -> std::result::Result<(), String> {
        let schematic = format!(".subckt c A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\nXP Y A VDD VDD sg13_lv_pmos w={pmos} l=0.13u\n.ends\n");
        checked(&schematic, &INVERTER.replace("track = 4", &format!("track = {track}")))
    }

    #[test]
    fn input_track_keeps_its_pad_clear_of_its_activ() {
        assert!(input_over_pmos(7, "1.40u").is_ok());
        let message = input_over_pmos(7, "1.405u").unwrap_err();
        assert_eq!(
            message,
            "recipe.toml: input A is on track 7, where no pad of its PMOS gates keeps Gat.d and Cnt.e from their Activ; its pads may stand on tracks 6"
        );
        assert!(input_over_pmos(9, "0.56u").is_ok());
        assert!(input_over_pmos(9, "0.565u").unwrap_err().contains("track 9, where no pad"));
        assert!(input_over_pmos(10, "0.15u").unwrap_err().ends_with("its pads may stand on tracks 6, 7, 8, 9"));
    }

    #[test]
    fn input_track_takes_the_narrowest_gate_of_its_row() {
        // two PMOS gates on A, the narrower one admits track 8 (0.98 um at most)
        let schematic = ".subckt c A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=0.42u l=0.13u\nXP Y A VDD VDD sg13_lv_pmos w=1.40u l=0.13u\n\
            XQ Y A VDD VDD sg13_lv_pmos w=0.98u l=0.13u\n.ends\n";
        let recipe = INVERTER.replace("devices = [\"XN\", \"XP\"]", "devices = [\"XN\", \"XP\", \"XQ\"]").replace("track = 4", "track = 8");
        assert!(checked(schematic, &recipe).is_ok());
        let swapped = schematic.replace("w=1.40u", "w=0.99u").replace("w=0.98u", "w=1.40u");
        assert!(checked(&swapped, &recipe).unwrap_err().contains("input A is on track 8, where no pad"));
    }

    #[test]
    fn input_track_below_the_band_over_nmos() {
        let schematic = |nmos: &str| format!(".subckt c A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w={nmos} l=0.13u\nXP Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u\n.ends\n");
        let recipe = INVERTER.replace("track = 4", "track = 3");
        assert!(checked(&schematic("0.56u"), &recipe).is_ok());
        let message = checked(&schematic("0.565u"), &recipe).unwrap_err();
        assert!(message.ends_with("track 3, where no pad of its NMOS gates keeps Gat.d and Cnt.e from their Activ; its pads may stand on tracks 4"), "{message}");
    }

    #[test]
    fn input_needs_a_gate_in_the_row_of_its_track() {
        let schematic = ".subckt c A B Y VDD VSS\nXN Y B VSS VSS sg13_lv_nmos w=0.42u l=0.13u\nXP Y A VDD VDD sg13_lv_pmos w=0.64u l=0.13u\n.ends\n";
        let recipe = |track_a: i64, track_b: i64| {
            format!("{}[pins.B]\ndirection = \"input\"\ntrack = {track_b}\n", INVERTER.replace("track = 4", &format!("track = {track_a}")))
        };
        assert!(checked(schematic, &recipe(6, 4)).is_ok());
        assert!(checked(schematic, &recipe(4, 4)).unwrap_err().ends_with("input A is on track 4, where it has no gate pad; it drives no NMOS gate"));
        assert!(checked(schematic, &recipe(6, 6)).unwrap_err().ends_with("input B is on track 6, where it has no gate pad; it drives no PMOS gate"));
        assert!(checked(schematic, &recipe(5, 4)).unwrap_err().ends_with("input A is on track 5, the tie band's; an input's pin bar is its gate pad, below or above the band"));
        assert!(checked(schematic, &recipe(7, 3)).is_ok());
        assert!(checked(schematic, &recipe(7, 6)).unwrap_err().ends_with("input B is on track 6, where it has no gate pad; it drives no PMOS gate"));
    }

    #[test]
    fn stage_joined_by_diffusion_or_a_complementary_gate() {
        let tie = "cell = \"c\"\nkind = \"logic\"\n[[stage]]\nname = \"tie\"\ndevices = [\"XN\", \"XP\"]\n\
            [pins.Y]\ndirection = \"output\"\ntrack = 9\nfunction = \"1\"\n";
        let tiehi = ".subckt c Y VDD VSS\nXN h h VSS VSS sg13_lv_nmos w=0.42u l=0.13u\nXP Y h VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n";
        assert!(checked(tiehi, tie).is_ok());
        let two_gates = ".subckt c G Y VDD VSS\nXN h h VSS VSS sg13_lv_nmos w=0.42u l=0.13u\nXP Y G VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n";
        assert!(checked(two_gates, tie).unwrap_err().ends_with("stage tie is neither channel-connected nor a complementary pair on one gate"));
        let like = ".subckt c Y VDD VSS\nXN h h VSS VSS sg13_lv_nmos w=0.42u l=0.13u\nXP Y h VSS VSS sg13_lv_nmos w=1.12u l=0.13u\n.ends\n";
        assert!(checked(like, tie).unwrap_err().ends_with("stage tie is neither channel-connected nor a complementary pair on one gate"));
    }

    #[test]
    fn output_needs_a_diffusion() {
        let schematic = ".subckt c A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nXP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n";
        assert!(checked(schematic, INVERTER).is_ok());
        let gates_only = INVERTER.replace("[pins.A]\ndirection = \"input\"\ntrack = 4", "[pins.A]\ndirection = \"output\"\ntrack = 5\nfunction = \"!Y\"");
        assert!(checked(schematic, &gates_only).unwrap_err().ends_with("output A reaches no drain or source; an output's pin bar lies on its contact column or on its riser between the rows"));

        // a tie cell's output has diffusion in one row only
        let apart = "cell = \"c\"\nkind = \"logic\"\n[[stage]]\nname = \"n\"\ndevices = [\"XN\"]\n[[stage]]\nname = \"p\"\ndevices = [\"XP\"]\n\
            [pins.Y]\ndirection = \"output\"\ntrack = 9\nfunction = \"1\"\n";
        let tiehi = ".subckt c Y VDD VSS\nXN h h VSS VSS sg13_lv_nmos w=0.42u l=0.13u\nXP Y h VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n";
        assert!(checked(tiehi, apart).is_ok());
        let tielo = ".subckt c Y VDD VSS\nXN Y h VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nXP h h VDD VDD sg13_lv_pmos w=0.64u l=0.13u\n.ends\n";
        assert!(checked(tielo, &apart.replace("track = 9", "track = 2").replace("\"1\"", "\"0\"")).is_ok());
    }
}
