// Characteriser

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use serde::Deserialize;

use crate::error::{read_text, read_toml, write_text, Error, Result};
use crate::liberty::{self, Table};
use crate::logic::{self, Expr, Sense};
use crate::measure::{self, Edge, Wave};
use crate::recipe::{Direction, Source};
use crate::tech::Tech;

#[derive(Deserialize)]
struct Settings {
    library: String,
    time_unit: String,
    capacitive_load_unit: (f64, String),
    voltage_unit: String,
    current_unit: String,
    leakage_power_unit: String,
    pulling_resistance_unit: String,
    input_threshold_pct: f64,
    output_threshold_pct: f64,
    slew_lower_threshold_pct: f64,
    slew_upper_threshold_pct: f64,
    slew_derate_from_library: f64,
    default_max_transition: f64,
    delay_template: String,
    power_template: String,
    index_1: Vec<f64>,
    index_2: Vec<f64>,
    #[serde(default)]
    load: BTreeMap<String, Load>,
}

/// A cell's load index and the kit cell that it comes from.
#[derive(Debug, Deserialize)]
struct Load {
    kit: String,
    index_2: Vec<f64>,
}

impl Settings {
    /// The load index of a cell with arcs, which must have as many loads as the templates, rising from above zero.
    fn loads(&self, cell: &str) -> std::result::Result<&Load, String> {
        let found = self.load.get(cell).ok_or_else(|| format!("{cell} has arcs and no [load.{cell}]"))?;
        let loads = &found.index_2;
        if loads.len() != self.index_2.len() {
            return Err(format!("[load.{cell}] has {} loads, the templates {}", loads.len(), self.index_2.len()));
        }
        if loads[0] <= 0.0 || loads.windows(2).any(|pair| pair[1] <= pair[0]) {
            return Err(format!("the loads of [load.{cell}] do not rise from above zero"));
        }
        Ok(found)
    }
}

#[derive(Clone, Debug, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    #[serde(default = "typical")]
    pub res: String,
    #[serde(default = "typical")]
    pub cap: String,
    #[serde(default = "typical")]
    pub hbt: String,
}

fn typical() -> String {
    "typ".into()
}

#[derive(Deserialize)]
struct Limits {
    corner: Vec<Corner>,
}

pub struct Options {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub jobs: Option<usize>,
    pub cells_folder: PathBuf,
    pub build: PathBuf,
    pub tech: PathBuf,
    pub limits: PathBuf,
}

/// What the characteriser needs of a cell.
struct CellInfo {
    name: String,
    area: f64,
    ports: Vec<String>,
    inputs: Vec<String>,
    outputs: Vec<(String, String, Expr)>,
    netlist: Option<PathBuf>,
    /// Output loads of the cell's tables, in pF; empty for a cell without arcs.
    loads: Vec<f64>,
}

/// One ngspice run in a folder of its own.
struct Job {
    corner: usize,
    cell: usize,
    kind: JobKind,
    folder: PathBuf,
}

#[derive(Clone, Debug)]
enum JobKind {
    Arc { input: String, output: String, sense: Sense, slew: usize, side: BTreeMap<String, bool>, times: Times },
    Leakage { vectors: Vec<BTreeMap<String, bool>> },
}

/// Times of an arc deck, in ns.
#[derive(Clone, Copy, Debug)]
struct Times {
    first: f64,
    second: f64,
    stop: f64,
    ramp: f64,
    step: f64,
}

const DONE: &str = "opril: deck done";

pub fn load_corners(path: &Path) -> Result<Vec<Corner>> {
    let limits: Limits = read_toml(path)?;
    if limits.corner.is_empty() {
        return Err(Error::at(path, "no [[corner]]"));
    }
    Ok(limits.corner)
}

fn area_from_lef(path: &Path) -> Result<f64> {
    let text = read_text(path)?;
    let size = text
        .lines()
        .find_map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["SIZE", width, "BY", height, ..] => Some((width.parse::<f64>().ok()?, height.trim_end_matches(';').parse::<f64>().ok()?)),
                _ => None,
            }
        })
        .ok_or_else(|| Error::at(path, "no SIZE"))?;
    Ok(size.0 * size.1)
}

impl CellInfo {
    fn load(options: &Options, tech: &Tech, name: &str) -> Result<CellInfo> {
        let source = Source::load(&options.cells_folder, name, tech)?;
        let area = area_from_lef(&options.build.join("lef").join(format!("{name}.lef")))?;
        let mut inputs = Vec::new();
        let mut outputs = Vec::new();
        for port in &source.schematic.ports {
            let Some(pin) = source.recipe.pins.get(port) else { continue };
            match pin.direction {
                Direction::Input => inputs.push(port.clone()),
                Direction::Output => {
                    let text = pin
                        .function
                        .clone()
                        .ok_or_else(|| Error::at(&source.recipe_path, format!("output {port} has no function")))?;
                    let function = logic::parse(&text).map_err(|error| Error::at(&source.recipe_path, format!("function of {port}: {error}")))?;
                    let mut used = Vec::new();
                    function.pins(&mut used);
                    if let Some(stranger) = used.iter().find(|pin| !inputs.contains(pin) && !source.recipe.pins.contains_key(*pin)) {
                        return Err(Error::at(&source.recipe_path, format!("function of {port} names {stranger}, which is no input")));
                    }
                    outputs.push((port.clone(), text, function));
                }
            }
        }
        let netlist = if source.schematic.devices.is_empty() {
            None
        } else {
            let path = options.build.join("extracted").join(format!("{name}.spice"));
            let text = read_text(&path)?;
            if !text.starts_with(&format!("* {name}, extracted by")) {
                return Err(Error::at(&path, "this is not the netlist that signoff extract writes"));
            }
            let header = text.lines().find(|line| line.to_ascii_lowercase().starts_with(".subckt")).unwrap_or("");
            let ports: Vec<&str> = header.split_whitespace().skip(2).collect();
            if ports != source.schematic.ports.iter().map(String::as_str).collect::<Vec<_>>() {
                return Err(Error::at(&path, format!("its ports are '{}', not those of the schematic", ports.join(" "))));
            }
            Some(path)
        };
        Ok(CellInfo { name: name.to_string(), area, ports: source.schematic.ports.clone(), inputs, outputs, netlist, loads: Vec::new() })
    }
}

fn models(corner: &Corner, pdk: &Path) -> String {
    let folder = pdk.join("ihp-sg13g2/libs.tech/ngspice/models");
    let diode = if corner.process == "ss" || corner.process == "ff" { corner.process.as_str() } else { "tt" };
    let mut out = String::new();
    for (file, section) in [
        ("MOSlv", format!("mos_{}", corner.process)),
        ("MOShv", format!("mos_{}", corner.process)),
        ("RES", format!("res_{}", corner.res)),
        ("CAP", format!("cap_{}", corner.cap)),
        ("HBT", format!("hbt_{}", corner.hbt)),
        ("DIO", format!("dio_{diode}")),
    ] {
        writeln!(out, ".lib \"{}\" {section}", folder.join(format!("corner{file}.lib")).display()).unwrap();
    }
    out
}

fn spiceinit(pdk: &Path) -> Result<String> {
    let folder = pdk.join("ihp-sg13g2/libs.tech/ngspice/osdi");
    let mut found: Vec<PathBuf> = std::fs::read_dir(&folder)
        .map_err(|error| Error::at(&folder, format!("cannot list the kit's compiled models: {error}")))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|suffix| suffix == "osdi"))
        .collect();
    found.sort();
    if found.is_empty() {
        return Err(Error::at(&folder, "no compiled model"));
    }
    let mut out = String::from("set num_threads=1\nset ngbehavior=hs\n");
    for path in found {
        writeln!(out, "osdi '{}'", path.display()).unwrap();
    }
    Ok(out)
}

fn volts(level: bool, vdd: f64) -> f64 {
    if level {
        vdd
    } else {
        0.0
    }
}

fn deck_head(title: &str, corner: &Corner, cell: &CellInfo, pdk: &Path) -> String {
    let mut out = format!("* {title}\n");
    out += &models(corner, pdk);
    writeln!(out, ".include \"{}\"", std::fs::canonicalize(cell.netlist.as_ref().expect("a netlist")).expect("the netlist exists").display()).unwrap();
    writeln!(out, ".temp {}", corner.temp).unwrap();
    writeln!(out, ".option reltol=1e-4").unwrap();
    writeln!(out, "vvdd VDD 0 {}", corner.vdd).unwrap();
    writeln!(out, "vvss VSS 0 0").unwrap();
    writeln!(out, "xdut {} {}", cell.ports.join(" "), cell.name).unwrap();
    out
}

fn arc_deck(settings: &Settings, corner: &Corner, cell: &CellInfo, kind: &JobKind, pdk: &Path) -> String {
    let JobKind::Arc { input, output, slew, side, times, .. } = kind else { unreachable!() };
    let title = format!("opril char: {} {input} to {output}, input slew {} ns, corner {}", cell.name, settings.index_1[*slew], corner.name);
    let mut out = deck_head(&title, corner, cell, pdk);
    let vdd = corner.vdd;
    let t = times;
    writeln!(
        out,
        "vin_{input} {input} 0 pwl(0 0 {:.6}n 0 {:.6}n {vdd} {:.6}n {vdd} {:.6}n 0)",
        t.first,
        t.first + t.ramp,
        t.second,
        t.second + t.ramp
    )
    .unwrap();
    for (pin, level) in side {
        writeln!(out, "vin_{pin} {pin} 0 {}", volts(*level, vdd)).unwrap();
    }
    for (pin, _, _) in &cell.outputs {
        writeln!(out, "cload_{pin} {pin} 0 {}p", cell.loads[0]).unwrap();
    }
    out += ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\n";
    for (column, load) in cell.loads.iter().enumerate() {
        writeln!(out, "alter cload_{output} = {load}p").unwrap();
        writeln!(out, "tran {:.6}n {:.6}n 0 {:.6}n", t.step, t.stop, t.step).unwrap();
        writeln!(out, "wrdata load{column}.txt v({input}) v({output}) i(vvdd) i(vin_{input})").unwrap();
        writeln!(out, "echo \"opril: load {column} written\"").unwrap();
    }
    writeln!(out, "echo \"{DONE}\"\nquit\n.endc\n.end").unwrap();
    out
}

fn leakage_deck(corner: &Corner, cell: &CellInfo, vectors: &[BTreeMap<String, bool>], pdk: &Path) -> String {
    let title = format!("opril char: {} leakage, corner {}", cell.name, corner.name);
    let mut out = deck_head(&title, corner, cell, pdk);
    for pin in &cell.inputs {
        writeln!(out, "vin_{pin} {pin} 0 dc 0").unwrap();
    }
    out += ".control\nset numdgt=10\n";
    for (index, vector) in vectors.iter().enumerate() {
        for (pin, level) in vector {
            writeln!(out, "alter vin_{pin} dc = {}", volts(*level, corner.vdd)).unwrap();
        }
        writeln!(out, "op\nlet leak{index} = -{}*i(vvdd)\nprint leak{index}", corner.vdd).unwrap();
    }
    writeln!(out, "echo \"{DONE}\"\nquit\n.endc\n.end").unwrap();
    out
}

fn when(vector: &BTreeMap<String, bool>, order: &[String]) -> String {
    order.iter().map(|pin| if vector[pin] { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

fn run_ngspice(folder: &Path) -> Result<String> {
    let done = Command::new("ngspice")
        .args(["-b", "deck.sp", "-o", "ngspice.log"])
        .current_dir(folder)
        .stdin(Stdio::null())
        .stdout(Stdio::null())
        .stderr(Stdio::null())
        .status()
        .map_err(|error| Error::at(folder, format!("cannot start ngspice: {error}")))?;
    let log = folder.join("ngspice.log");
    if !done.success() {
        let cause = match std::fs::read_to_string(&log) {
            Ok(text) => match measure::first_fault(&text) {
                Some(line) => format!("the log's first error line is '{line}'"),
                None => "the log holds no error line".to_string(),
            },
            Err(error) => format!("the log cannot be read: {error}"),
        };
        return Err(Error::at(&log, format!("ngspice exited with {done}, and {cause}")));
    }
    let text = read_text(&log)?;
    let faults = measure::log_faults(&text, DONE);
    if !faults.is_empty() {
        return Err(Error::at(&log, faults.join("; ")));
    }
    Ok(text)
}

/// Run every job, as many at once as there are workers; each job's log text, in the jobs' order.
fn run_all(jobs: &[Job], workers: usize) -> Result<Vec<String>> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<String>>>> = Mutex::new((0..jobs.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..workers.max(1) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(job) = jobs.get(index) else { break };
                let result = run_ngspice(&job.folder);
                results.lock().expect("no worker panicked")[index] = Some(result);
            });
        }
    });
    let results: Vec<Result<String>> = results.into_inner().expect("no worker panicked").into_iter().map(|one| one.expect("every job ran")).collect();
    let failed = results.iter().filter(|one| one.is_err()).count();
    results
        .into_iter()
        .collect::<Result<Vec<String>>>()
        .map_err(|mut error| {
            error.message = format!("{} ({failed} of {} runs failed)", error.message, jobs.len());
            error
        })
}

/// The tables of one arc at one corner.
struct ArcTables {
    cell_rise: Table,
    rise_transition: Table,
    cell_fall: Table,
    fall_transition: Table,
    rise_power: Table,
    fall_power: Table,
    /// Input charge over the swing, for the input's rise and fall, at the first slew and load.
    capacitance: Option<(f64, f64)>,
}

#[allow(clippy::too_many_arguments)]
fn measure_arc(settings: &Settings, corner: &Corner, job: &Job, loads: &[f64], leakage_watts: f64, tables: &mut ArcTables) -> Result<()> {
    let JobKind::Arc { input, output, sense, slew, times, .. } = &job.kind else { unreachable!() };
    let vdd = corner.vdd;
    let ns = 1e-9;
    let levels = (
        vdd * settings.input_threshold_pct / 100.0,
        vdd * settings.slew_lower_threshold_pct / 100.0,
        vdd * settings.output_threshold_pct / 100.0,
        vdd * settings.slew_upper_threshold_pct / 100.0,
    );
    let (first_output, second_output) = match sense {
        Sense::Negative => (Edge::Fall, Edge::Rise),
        _ => (Edge::Rise, Edge::Fall),
    };
    let to_time = |seconds: f64| seconds / ns;
    let to_energy = |joules: f64| joules / (1e-12 * settings.capacitive_load_unit.0);
    for (column, load) in loads.iter().enumerate() {
        let path = job.folder.join(format!("load{column}.txt"));
        let wave = Wave::read(&path)?;
        let (t1, t2, stop) = (times.first * ns, times.second * ns, wave.end());
        if stop < times.stop * ns * 0.999 {
            return Err(Error::at(&path, format!("the waveform ends at {stop:e} s, before the run's end")));
        }
        let first = measure::transition(&wave, &path, &format!("v({input})"), &format!("v({output})"), Edge::Rise, first_output, t1, levels)?;
        let second = measure::transition(&wave, &path, &format!("v({input})"), &format!("v({output})"), Edge::Fall, second_output, t2, levels)?;

        // settled outputs before each input edge and at the end
        let time = wave.time();
        let out = wave.column(&format!("v({output})"), &path)?;
        let level_at = |t: f64| out[time.partition_point(|one| *one < t).min(out.len() - 1)];
        let settled = |value: f64, edge: Edge| match edge {
            Edge::Rise => value > 0.98 * vdd,
            Edge::Fall => value < 0.02 * vdd,
        };
        if !settled(level_at(t2), first_output) || !settled(*out.last().unwrap(), second_output) {
            return Err(Error::at(&path, format!("{output} does not settle within the run, {} ns between edges", times.second - times.first)));
        }

        // energy from the supply beyond leakage, less the load's charge on a rising output
        let current = wave.column("i(vvdd)", &path)?;
        let power: Vec<f64> = current.iter().map(|amps| -vdd * amps).collect();
        let first_energy = measure::integral(time, &power, t1, t2) - leakage_watts * (t2 - t1);
        let second_energy = measure::integral(time, &power, t2, stop) - leakage_watts * (stop - t2);
        let load_energy = load * 1e-12 * vdd * vdd;
        let (rise_energy, fall_energy) = match first_output {
            Edge::Rise => (first_energy - load_energy, second_energy),
            Edge::Fall => (second_energy - load_energy, first_energy),
        };
        let (rise, fall) = match first_output {
            Edge::Rise => (&first, &second),
            Edge::Fall => (&second, &first),
        };
        let slew_scale = 1.0 / settings.slew_derate_from_library;
        tables.cell_rise.values[*slew][column] = Some(to_time(rise.delay));
        tables.cell_fall.values[*slew][column] = Some(to_time(fall.delay));
        tables.rise_transition.values[*slew][column] = Some(to_time(rise.slew * slew_scale));
        tables.fall_transition.values[*slew][column] = Some(to_time(fall.slew * slew_scale));
        tables.rise_power.values[*slew][column] = Some(to_energy(rise_energy));
        tables.fall_power.values[*slew][column] = Some(to_energy(fall_energy));

        // input charge at the lightest point
        if *slew == 0 && column == 0 {
            let driven = wave.column(&format!("i(vin_{input})"), &path)?;
            let rising = -measure::integral(time, driven, t1, t2);
            let falling = measure::integral(time, driven, t2, stop);
            let farads = |coulombs: f64| coulombs / vdd / (1e-12 * settings.capacitive_load_unit.0);
            tables.capacitance = Some((farads(rising), farads(falling)));
        }
    }
    Ok(())
}

/// The greatest load within the cell's table at which the slower output transition, at the fastest input slew, stays
/// within the library's max_transition: the table's last load, or else the load at which the slower transition first
/// passes the limit, interpolated linearly between the two loads around it as a timing tool reads the table.
pub fn max_capacitance(loads: &[f64], rise: &[f64], fall: &[f64], limit: f64) -> std::result::Result<f64, String> {
    let slower: Vec<f64> = rise.iter().zip(fall).map(|(a, b)| a.max(*b)).collect();
    if loads.is_empty() || slower.len() != loads.len() || rise.len() != fall.len() {
        return Err("max_capacitance needs one transition of each edge at each load".into());
    }
    if slower[0] > limit {
        return Err(format!("the output transition at the lightest load, {} ns, is beyond max_transition", slower[0]));
    }
    match (1..loads.len()).find(|k| slower[*k] > limit) {
        Some(k) => {
            let (c0, c1, s0, s1) = (loads[k - 1], loads[k], slower[k - 1], slower[k]);
            Ok(c0 + (limit - s0) * (c1 - c0) / (s1 - s0))
        }
        None => Ok(loads[loads.len() - 1]),
    }
}

fn library_name(settings: &Settings, corner: &Corner) -> String {
    format!("{}_{}", settings.library, corner.name)
}

/// Remove the named libraries of a folder, or every library in it when the names are not known.
fn remove_libraries(folder: &Path, names: Option<Vec<String>>) -> Result<()> {
    let paths: Vec<PathBuf> = match names {
        Some(names) => names.iter().map(|name| folder.join(name)).collect(),
        None => match std::fs::read_dir(folder) {
            Ok(entries) => entries
                .filter_map(|entry| entry.ok().map(|entry| entry.path()))
                .filter(|path| path.extension().is_some_and(|suffix| suffix == "lib"))
                .collect(),
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => Vec::new(),
            Err(error) => return Err(Error::at(folder, format!("cannot list: {error}"))),
        },
    };
    for path in paths {
        match std::fs::remove_file(&path) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => return Err(Error::at(&path, format!("cannot remove: {error}"))),
            _ => {}
        }
    }
    Ok(())
}

pub fn run(options: &Options) -> Result<()> {
    // Remove the libraries about to be written before anything can fail, so that a failed run leaves none that a
    // later sign-off would judge. When the settings or corners cannot be read, every library goes.
    let settings_path = options.tech.join("liberty.toml");
    let read = read_toml::<Settings>(&settings_path).and_then(|settings| Ok((settings, load_corners(&options.limits)?)));
    let names = read.as_ref().ok().map(|(settings, corners)| {
        corners
            .iter()
            .filter(|corner| options.corners.is_empty() || options.corners.contains(&corner.name))
            .map(|corner| format!("{}.lib", library_name(settings, corner)))
            .collect()
    });
    remove_libraries(&options.build.join("lib"), names)?;
    let (settings, mut corners) = read?;
    if let Some(unknown) = options.corners.iter().find(|name| !corners.iter().any(|corner| &corner.name == *name)) {
        return Err(Error::at(&options.limits, format!("there is no corner {unknown}")));
    }
    if !options.corners.is_empty() {
        corners.retain(|corner| options.corners.contains(&corner.name));
    }
    let tech = Tech::load(&options.tech)?;
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| Error::new("PDK_ROOT is not set"))?);
    let init = spiceinit(&pdk)?;
    let mut cells = options.cells.iter().map(|name| CellInfo::load(options, &tech, name)).collect::<Result<Vec<_>>>()?;

    // load index of each cell with arcs
    for cell in cells.iter_mut().filter(|cell| cell.netlist.is_some() && !cell.inputs.is_empty()) {
        let found = settings.loads(&cell.name).map_err(|problem| Error::at(&settings_path, problem))?;
        println!("opril char: {} on the loads of {}, {} to {} pF", cell.name, found.kit, found.index_2[0], found.index_2[found.index_2.len() - 1]);
        cell.loads = found.index_2.clone();
    }

    // jobs, each in its own folder
    let span = (settings.slew_upper_threshold_pct - settings.slew_lower_threshold_pct) / 100.0;
    let mut jobs = Vec::new();
    for (corner_index, corner) in corners.iter().enumerate() {
        for (cell_index, cell) in cells.iter().enumerate() {
            if cell.netlist.is_none() {
                continue;
            }
            let heaviest = cell.loads.iter().copied().fold(0.0, f64::max);
            let folder = options.build.join("char").join(&corner.name).join(&cell.name);
            if folder.exists() {
                std::fs::remove_dir_all(&folder).map_err(|error| Error::at(&folder, format!("cannot remove: {error}")))?;
            }
            for (output, _, function) in &cell.outputs {
                let mut used = Vec::new();
                function.pins(&mut used);
                for input in used {
                    let sense = logic::sense(function, &input, &cell.inputs).map_err(Error::new)?;
                    if sense == Sense::Non {
                        return Err(Error::new(format!("{} {input} to {output} is not unate, which the characteriser does not handle yet", cell.name)));
                    }
                    let side = logic::sensitising(function, &input, &cell.inputs).map_err(Error::new)?.expect("a unate arc moves the output");
                    for (slew, value) in settings.index_1.iter().enumerate() {
                        let ramp = value * settings.slew_derate_from_library / span;
                        let settle = 1.5 + 15.0 * heaviest;
                        let first = 0.1;
                        let second = first + ramp + settle;
                        let stop = second + ramp + settle + 0.001;
                        let step = (ramp / 50.0).clamp(0.0005, 0.005);
                        let times = Times { first, second, stop, ramp, step };
                        let kind = JobKind::Arc { input: input.clone(), output: output.clone(), sense, slew, side: side.clone(), times };
                        jobs.push(Job { corner: corner_index, cell: cell_index, kind, folder: folder.join(format!("{input}-{output}-slew{slew}")) });
                    }
                }
            }
            let vectors: Vec<BTreeMap<String, bool>> = (0..1u32 << cell.inputs.len())
                .map(|code| cell.inputs.iter().enumerate().map(|(bit, pin)| (pin.clone(), code >> bit & 1 == 1)).collect())
                .collect();
            jobs.push(Job { corner: corner_index, cell: cell_index, kind: JobKind::Leakage { vectors }, folder: folder.join("leakage") });
        }
    }
    for job in &jobs {
        let (corner, cell) = (&corners[job.corner], &cells[job.cell]);
        let deck = match &job.kind {
            JobKind::Arc { .. } => arc_deck(&settings, corner, cell, &job.kind, &pdk),
            JobKind::Leakage { vectors } => leakage_deck(corner, cell, vectors, &pdk),
        };
        write_text(&job.folder.join("deck.sp"), &deck)?;
        write_text(&job.folder.join(".spiceinit"), &init)?;
    }

    // ngspice runs
    let workers = options.jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
    println!("opril char: {} ngspice runs on {workers} workers", jobs.len());
    let logs = run_all(&jobs, workers)?;

    // leakage first, since the energies are taken beyond it
    let mut leakage: Leakage = BTreeMap::new();
    for (job, text) in jobs.iter().zip(&logs) {
        if let JobKind::Leakage { vectors } = &job.kind {
            let names: Vec<String> = (0..vectors.len()).map(|index| format!("leak{index}")).collect();
            let found = measure::printed(text, &names, &job.folder.join("ngspice.log"))?;
            let cell = &cells[job.cell];
            let states = vectors.iter().zip(&names).map(|(vector, name)| (when(vector, &cell.inputs), found[name] / 1e-12)).collect();
            leakage.insert((job.corner, job.cell), states);
        }
    }

    // tables
    let mut arcs: Arcs = BTreeMap::new();
    for job in &jobs {
        let JobKind::Arc { input, output, .. } = &job.kind else { continue };
        let states = &leakage[&(job.corner, job.cell)];
        let mean_watts = states.iter().map(|(_, value)| value).sum::<f64>() / states.len() as f64 * 1e-12;
        let loads = &cells[job.cell].loads;
        let new = || Table::new(&settings.index_1, loads);
        let tables = arcs.entry((job.corner, job.cell, input.clone(), output.clone())).or_insert_with(|| ArcTables {
            cell_rise: new(),
            rise_transition: new(),
            cell_fall: new(),
            fall_transition: new(),
            rise_power: new(),
            fall_power: new(),
            capacitance: None,
        });
        measure_arc(&settings, &corners[job.corner], job, loads, mean_watts, tables)?;
    }

    // libraries
    for (header, entries) in libraries(&settings, &corners, &cells, &arcs, &leakage)? {
        let path = options.build.join("lib").join(format!("{}.lib", header.name));
        let text = liberty::write(&header, &entries).map_err(|error| Error::at(&path, format!("not written: {error}")))?;
        write_text(&path, &text)?;
        println!("opril char: wrote {}", path.display());
    }
    Ok(())
}

type Arcs = BTreeMap<(usize, usize, String, String), ArcTables>;
type Leakage = BTreeMap<(usize, usize), Vec<(String, f64)>>;

/// Each corner's header and cells, from the tables and leakage of that corner's own runs.
fn libraries(settings: &Settings, corners: &[Corner], cells: &[CellInfo], arcs: &Arcs, leakage: &Leakage) -> Result<Vec<(liberty::Header, Vec<liberty::Cell>)>> {
    let mut found = Vec::new();
    for (corner_index, corner) in corners.iter().enumerate() {
        let header = liberty::Header {
            name: library_name(settings, corner),
            comment: format!("OPRIL at {}, written by opril char from the netlists of signoff extract", corner.name),
            vdd: corner.vdd,
            temperature: corner.temp,
            time_unit: settings.time_unit.clone(),
            capacitive_load_unit: settings.capacitive_load_unit.clone(),
            voltage_unit: settings.voltage_unit.clone(),
            current_unit: settings.current_unit.clone(),
            leakage_power_unit: settings.leakage_power_unit.clone(),
            pulling_resistance_unit: settings.pulling_resistance_unit.clone(),
            input_threshold_pct: settings.input_threshold_pct,
            output_threshold_pct: settings.output_threshold_pct,
            slew_lower_threshold_pct: settings.slew_lower_threshold_pct,
            slew_upper_threshold_pct: settings.slew_upper_threshold_pct,
            slew_derate_from_library: settings.slew_derate_from_library,
            default_max_transition: settings.default_max_transition,
            delay_template: settings.delay_template.clone(),
            power_template: settings.power_template.clone(),
            index_1: settings.index_1.clone(),
            index_2: settings.index_2.clone(),
        };
        let mut entries = Vec::new();
        for (cell_index, cell) in cells.iter().enumerate() {
            let mut pins = Vec::new();
            for (output, text, _) in &cell.outputs {
                let mut timings = Vec::new();
                let mut powers = Vec::new();
                let mut limit = f64::INFINITY;
                for input in &cell.inputs {
                    let Some(tables) = arcs.get(&(corner_index, cell_index, input.clone(), output.clone())) else { continue };
                    let sense = logic::sense(&cell.outputs.iter().find(|one| &one.0 == output).unwrap().2, input, &cell.inputs).map_err(Error::new)?;
                    timings.push(liberty::Timing {
                        related: input.clone(),
                        sense,
                        cell_rise: tables.cell_rise.clone(),
                        rise_transition: tables.rise_transition.clone(),
                        cell_fall: tables.cell_fall.clone(),
                        fall_transition: tables.fall_transition.clone(),
                    });
                    powers.push(liberty::Power { related: input.clone(), rise: tables.rise_power.clone(), fall: tables.fall_power.clone() });
                    let row = |found: &Table| (0..found.index_2.len()).map(|column| found.get(0, column)).collect::<Option<Vec<f64>>>();
                    if let (Some(rise), Some(fall)) = (row(&tables.rise_transition), row(&tables.fall_transition)) {
                        let found = max_capacitance(&tables.rise_transition.index_2, &rise, &fall, settings.default_max_transition)
                            .map_err(|error| Error::new(format!("{} {output} at {}: {error}", cell.name, corner.name)))?;
                        limit = limit.min(found);
                    }
                }
                pins.push(liberty::Pin {
                    name: output.clone(),
                    output: true,
                    function: Some(text.clone()),
                    rise_capacitance: None,
                    fall_capacitance: None,
                    max_transition: None,
                    max_capacitance: limit.is_finite().then_some(limit),
                    timings,
                    powers,
                });
            }
            for input in &cell.inputs {
                let found: Vec<(f64, f64)> = arcs
                    .iter()
                    .filter(|((c, k, pin, _), _)| *c == corner_index && *k == cell_index && pin == input)
                    .filter_map(|(_, tables)| tables.capacitance)
                    .collect();
                let count = found.len().max(1) as f64;
                pins.push(liberty::Pin {
                    name: input.clone(),
                    output: false,
                    function: None,
                    rise_capacitance: (!found.is_empty()).then(|| found.iter().map(|pair| pair.0).sum::<f64>() / count),
                    fall_capacitance: (!found.is_empty()).then(|| found.iter().map(|pair| pair.1).sum::<f64>() / count),
                    max_transition: Some(settings.default_max_transition),
                    max_capacitance: None,
                    timings: vec![],
                    powers: vec![],
                });
            }
            entries.push(liberty::Cell {
                name: cell.name.clone(),
                area: cell.area,
                leakage: leakage.get(&(corner_index, cell_index)).cloned().unwrap_or_default(),
                pins,
            });
        }
        found.push((header, entries));
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::list;

    const LOADS: [f64; 3] = [0.01, 0.1, 0.3];

    #[test]
    fn table_end_when_the_limit_is_not_reached() {
        assert_eq!(max_capacitance(&LOADS, &[0.1, 0.5, 1.0], &[0.1, 0.4, 0.8], 2.5).unwrap(), 0.3);
    }

    #[test]
    fn just_past_the_limit_at_the_last_load() {
        let found = max_capacitance(&LOADS, &[0.1, 0.5, 2.5001], &[0.1, 0.4, 0.8], 2.5).unwrap();
        assert!(found < 0.3 && found > 0.2999, "{found}");
        assert_eq!(max_capacitance(&LOADS, &[0.1, 0.5, 2.5], &[0.1, 0.4, 0.8], 2.5).unwrap(), 0.3);
    }

    #[test]
    fn the_slower_edge_rules_in_both_orders() {
        let rise_slower = max_capacitance(&LOADS, &[0.1, 1.5, 3.5], &[0.1, 0.5, 1.0], 2.5).unwrap();
        let fall_slower = max_capacitance(&LOADS, &[0.1, 0.5, 1.0], &[0.1, 1.5, 3.5], 2.5).unwrap();
        assert!((rise_slower - 0.2).abs() < 1e-12, "{rise_slower}");
        assert!((fall_slower - 0.2).abs() < 1e-12, "{fall_slower}");
    }

    #[test]
    fn just_past_the_limit_at_the_last_load_of_a_cell() {
        let loads = settings().loads("opril_inv_2").unwrap().index_2.clone();
        let slews = |last: f64| [0.01, 0.1, 0.2, 0.4, 0.6, 0.9, 1.3, 2.0, last];
        assert_eq!(max_capacitance(&loads, &slews(2.5074), &slews(1.0), 2.5074).unwrap(), 0.6);
        let found = max_capacitance(&loads, &slews(2.5075), &slews(1.0), 2.5074).unwrap();
        assert!(found < 0.6 && found > 0.5999, "{found}");
    }

    #[test]
    fn beyond_the_limit_at_the_lightest_load_fails() {
        assert!(max_capacitance(&LOADS, &[3.0, 3.5, 4.0], &[0.1, 0.5, 1.0], 2.5).is_err());
        assert!(max_capacitance(&LOADS, &[0.1, 0.5], &[0.1, 0.5, 1.0], 2.5).is_err());
    }

    // assembly of the corners' libraries
    fn settings() -> Settings {
        toml::from_str(include_str!("../tech/liberty.toml")).unwrap()
    }

    fn corners() -> [Corner; 2] {
        let corner = |name: &str, process: &str, vdd: f64, temp: f64| Corner {
            name: name.into(),
            process: process.into(),
            vdd,
            temp,
            res: typical(),
            cap: typical(),
            hbt: typical(),
        };
        [corner("typ_1p20V_25C", "tt", 1.2, 25.0), corner("slow_1p08V_125C", "ss", 1.08, 125.0)]
    }

    fn inverter() -> CellInfo {
        CellInfo {
            name: "inv".into(),
            area: 1.0,
            ports: ["A", "Y", "VDD", "VSS"].map(String::from).to_vec(),
            inputs: vec!["A".into()],
            outputs: vec![("Y".into(), "!A".into(), logic::parse("!A").unwrap())],
            netlist: None,
            loads: settings().index_2,
        }
    }

    /// Tables whose every entry is a multiple of `value`, so that each figure shows the run it came from.
    fn tables(value: f64) -> ArcTables {
        tables_on(value, &settings().index_2)
    }

    fn tables_on(value: f64, loads: &[f64]) -> ArcTables {
        let settings = settings();
        let filled = |scale: f64| {
            let mut table = Table::new(&settings.index_1, loads);
            table.values.iter_mut().flatten().for_each(|entry| *entry = Some(scale * value));
            table
        };
        ArcTables {
            cell_rise: filled(1.0),
            rise_transition: filled(2.0),
            cell_fall: filled(3.0),
            fall_transition: filled(4.0),
            rise_power: filled(5.0),
            fall_power: filled(6.0),
            capacitance: Some((value, 1.5 * value)),
        }
    }

    fn leakage_of(value: f64) -> Vec<(String, f64)> {
        vec![("!A".into(), 1e4 * value), ("A".into(), 2e4 * value)]
    }

    #[test]
    fn each_corner_takes_its_own_runs_in_both_orders() {
        let corners = corners();
        for values in [[0.00648, 0.00624], [0.00624, 0.00648]] {
            let mut arcs = Arcs::new();
            let mut leakage = Leakage::new();
            for (corner, value) in values.iter().enumerate() {
                arcs.insert((corner, 0, "A".into(), "Y".into()), tables(*value));
                leakage.insert((corner, 0), leakage_of(*value));
            }
            let built = libraries(&settings(), &corners, &[inverter()], &arcs, &leakage).unwrap();
            assert_eq!(built.len(), 2);
            for ((header, cells), (corner, value)) in built.iter().zip(corners.iter().zip(values)) {
                assert_eq!(header.name, format!("opril_{}", corner.name));
                assert!(header.comment.contains(&corner.name), "{}", header.comment);
                assert_eq!((header.vdd, header.temperature), (corner.vdd, corner.temp));
                assert_eq!(cells.len(), 1);
                assert_eq!(cells[0].leakage, leakage_of(value), "{}", corner.name);
                let pin = |name: &str| cells[0].pins.iter().find(|pin| pin.name == name).unwrap();
                assert_eq!((pin("A").rise_capacitance, pin("A").fall_capacitance), (Some(value), Some(1.5 * value)), "{}", corner.name);
                let (timing, power) = (&pin("Y").timings[0], &pin("Y").powers[0]);
                let figures = [&timing.cell_rise, &timing.rise_transition, &timing.cell_fall, &timing.fall_transition, &power.rise, &power.fall];
                for (scale, table) in [1.0, 2.0, 3.0, 4.0, 5.0, 6.0].iter().zip(figures) {
                    assert_eq!(table.get(3, 3), Some(scale * value), "{}", corner.name);
                }
            }
        }
    }

    #[test]
    fn each_cell_ends_on_the_last_load_of_its_kit_cell() {
        let settings = settings();
        for (cell, kit, last) in [("opril_inv_2", "sg13g2_inv_2", 0.6), ("opril_buf_4", "sg13g2_buf_4", 1.2)] {
            let found = settings.loads(cell).unwrap();
            assert_eq!((found.kit.as_str(), found.index_2[0], found.index_2.last().copied()), (kit, 0.001, Some(last)), "{cell}");
        }
    }

    #[test]
    fn a_missing_or_garbled_load_index_fails() {
        let mut settings = settings();
        assert!(settings.loads("opril_nand2_1").unwrap_err().contains("no [load.opril_nand2_1]"));
        for (loads, expected) in [
            (vec![0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.6], "has 8 loads, the templates 9"),
            (vec![0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6, 1.2], "has 10 loads, the templates 9"),
            (vec![0.001, 0.0035, 0.0085, 0.019, 0.04, 0.16, 0.08, 0.3, 0.6], "do not rise"),
            (vec![0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.08, 0.3, 0.6], "do not rise"),
            (vec![0.0, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6], "do not rise from above zero"),
        ] {
            settings.load.get_mut("opril_inv_2").unwrap().index_2 = loads;
            let error = settings.loads("opril_inv_2").unwrap_err();
            assert!(error.contains(expected), "{error}");
        }
    }

    #[test]
    fn each_cell_keeps_its_own_loads_in_both_orders() {
        let settings = settings();
        let (small, large) = (settings.loads("opril_inv_2").unwrap().index_2.clone(), settings.loads("opril_buf_4").unwrap().index_2.clone());
        for (first, second) in [(&small, &large), (&large, &small)] {
            let cells = [CellInfo { name: "one".into(), loads: first.clone(), ..inverter() }, CellInfo { name: "two".into(), loads: second.clone(), ..inverter() }];
            let mut arcs = Arcs::new();
            let mut leakage = Leakage::new();
            for (index, loads) in [first, second].iter().enumerate() {
                // fastest-slew transitions of 4 ns for each pF, which reach the limit at 0.62685 pF
                let mut found = tables_on(0.005, loads);
                for (column, load) in loads.iter().enumerate() {
                    found.rise_transition.values[0][column] = Some(4.0 * load);
                    found.fall_transition.values[0][column] = Some(3.0 * load);
                }
                arcs.insert((0, index, "A".into(), "Y".into()), found);
                leakage.insert((0, index), leakage_of(0.005));
            }
            let built = libraries(&settings, &corners()[..1], &cells, &arcs, &leakage).unwrap();
            let (header, entries) = &built[0];
            for (entry, loads) in entries.iter().zip([first, second]) {
                let pin = entry.pins.iter().find(|pin| pin.name == "Y").unwrap();
                let tables = [&pin.timings[0].cell_rise, &pin.timings[0].fall_transition, &pin.powers[0].rise];
                assert!(tables.iter().all(|table| &table.index_2 == loads), "{}", entry.name);
                let expected = if loads.last() == Some(&0.6) { 0.6 } else { 2.5074 / 4.0 };
                let limit = pin.max_capacitance.unwrap();
                assert!((limit - expected).abs() < 1e-9, "{} {limit}", entry.name);
            }

            // the templates keep their own index, and each table carries its cell's
            let text = liberty::write(header, entries).unwrap();
            let template = format!("\n    index_2 (\"{}\");\n  }}", list(&settings.index_2));
            assert_eq!(text.matches(&template).count(), 2, "{text}");
            for loads in [first, second] {
                let line = format!("\n          index_2 (\"{}\");", list(loads));
                assert_eq!(text.matches(&line).count(), 6, "{line}");
            }
        }
    }

    #[test]
    fn decks_step_through_the_cells_own_loads() {
        let netlist = std::env::temp_dir().join(format!("opril-char-test-{}.spice", std::process::id()));
        std::fs::write(&netlist, "* inv\n").unwrap();
        let settings = settings();
        let loads = settings.loads("opril_buf_4").unwrap().index_2.clone();
        let cell = CellInfo { netlist: Some(netlist.clone()), loads: loads.clone(), ..inverter() };
        let times = Times { first: 0.1, second: 20.0, stop: 40.0, ramp: 0.03, step: 0.001 };
        let kind = JobKind::Arc { input: "A".into(), output: "Y".into(), sense: Sense::Negative, slew: 0, side: BTreeMap::new(), times };
        let deck = arc_deck(&settings, &corners()[0], &cell, &kind, Path::new("kit"));
        std::fs::remove_file(&netlist).unwrap();
        assert!(deck.contains("cload_Y Y 0 0.001p\n"), "{deck}");
        let altered: Vec<&str> = deck.lines().filter(|line| line.starts_with("alter cload_Y = ")).collect();
        let expected: Vec<String> = loads.iter().map(|load| format!("alter cload_Y = {load}p")).collect();
        assert_eq!(altered, expected);
        assert_eq!(altered.last(), Some(&"alter cload_Y = 1.2p"));
    }

    #[test]
    fn a_corner_without_runs_borrows_nothing() {
        let corners = corners();
        for (ran, missing) in [(0, 1), (1, 0)] {
            let arcs = Arcs::from([((ran, 0, "A".to_string(), "Y".to_string()), tables(0.0065))]);
            let leakage = Leakage::from([((ran, 0), leakage_of(0.0065))]);
            let built = libraries(&settings(), &corners, &[inverter()], &arcs, &leakage).unwrap();
            let (header, cells) = &built[missing];
            assert!(cells[0].leakage.is_empty());
            let input = cells[0].pins.iter().find(|pin| pin.name == "A").unwrap();
            assert_eq!((input.rise_capacitance, input.fall_capacitance), (None, None));
            assert!(cells[0].pins.iter().all(|pin| pin.timings.is_empty() && pin.powers.is_empty()));
            let error = liberty::write(header, cells).unwrap_err();
            assert!(error.contains("inv pin A has no rise capacitance"), "{error}");
        }
    }
}
