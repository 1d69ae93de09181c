// OPRIL cell generator

mod characterise;
mod cpsat;
mod draw;
mod error;
mod gds;
mod geom;
mod lef;
mod liberty;
mod logic;
mod measure;
mod plan;
mod recipe;
mod row;
mod solution;
mod spice;
mod stage;
mod tech;
mod route;
mod verilog;
mod widen;

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use error::{Error, Result};
use recipe::{Kind, Source};
use stage::StageModel;
use tech::Tech;

const USAGE: &str = "usage: opril model|row|drawn|track|orders|draw CELL | opril site
       opril route CELL --seed N --limit T --hinted-limit T --repair N [--python FILE]
       opril widen CELL --seed N --limit T [--track-limit T] [--hinted-limit T] [--repair N] [--most N] [--python FILE]
       opril char [--corner NAME]... [--jobs N] CELL... | opril verilog --lib FILE CELL...
options: --cells DIR (cells)  --tech DIR (tech)  --build DIR (build)  --limits FILE (signoff/opril.limits.toml)
         --sites N and --metal3 stand in for the recipe's [routing]";

struct Options {
    command: String,
    names: Vec<String>,
    corners: Vec<String>,
    jobs: Option<usize>,
    lib: Option<PathBuf>,
    sites: Option<i64>,
    metal3: bool,
    seed: Option<String>,
    limit: Option<String>,
    track_limit: Option<String>,
    hinted_limit: Option<String>,
    most: i64,
    repair: Option<i64>,
    window_bound: Option<usize>,
    python: PathBuf,
    cells: PathBuf,
    tech: PathBuf,
    build: PathBuf,
    limits: PathBuf,
}

fn options(arguments: &[String]) -> Result<Options> {
    let mut found = Options {
        command: String::new(),
        names: Vec::new(),
        corners: Vec::new(),
        jobs: None,
        lib: None,
        sites: None,
        metal3: false,
        seed: None,
        limit: None,
        track_limit: None,
        hinted_limit: None,
        most: 8,
        repair: None,
        window_bound: None,
        python: PathBuf::from(".venv/bin/python"),
        cells: PathBuf::from("cells"),
        tech: PathBuf::from("tech"),
        build: PathBuf::from("build"),
        limits: PathBuf::from("signoff/opril.limits.toml"),
    };
    let mut words = arguments.iter();
    let mut plain = Vec::new();
    while let Some(word) = words.next() {
        let mut value = |name: &str| words.next().cloned().ok_or_else(|| Error::new(format!("{name} needs a value")));
        match word.as_str() {
            "--cells" => found.cells = PathBuf::from(value("--cells")?),
            "--tech" => found.tech = PathBuf::from(value("--tech")?),
            "--build" => found.build = PathBuf::from(value("--build")?),
            "--limits" => found.limits = PathBuf::from(value("--limits")?),
            "--lib" => found.lib = Some(PathBuf::from(value("--lib")?)),
            "--corner" => found.corners.push(value("--corner")?),
            "--metal3" => found.metal3 = true,
            "--seed" => found.seed = Some(value("--seed")?),
            "--limit" => found.limit = Some(value("--limit")?),
            "--track-limit" => found.track_limit = Some(value("--track-limit")?),
            "--hinted-limit" => found.hinted_limit = Some(value("--hinted-limit")?),
            "--python" => found.python = PathBuf::from(value("--python")?),
            "--sites" | "--most" | "--repair" => {
                let text = value(word)?;
                let count = text.parse().ok().filter(|count: &i64| *count >= 0).ok_or_else(|| Error::new(format!("{word} {text} is no count")))?;
                match word.as_str() {
                    "--sites" => found.sites = Some(count),
                    "--most" => found.most = count,
                    _ => found.repair = Some(count),
                }
            }
            "--window-bound" => {
                let text = value("--window-bound")?;
                found.window_bound = Some(text.parse().ok().filter(|count: &usize| *count > 0).ok_or_else(|| Error::new(format!("--window-bound {text} is no count")))?);
            }
            "--jobs" => {
                let text = value("--jobs")?;
                found.jobs = Some(text.parse().ok().filter(|count: &usize| *count > 0).ok_or_else(|| Error::new(format!("--jobs {text} is no count")))?);
            }
            other if other.starts_with("--") => return Err(Error::new(format!("unknown option {other}\n{USAGE}"))),
            other => plain.push(other.to_string()),
        }
    }
    let Some((command, names)) = plain.split_first() else { return Err(Error::new(USAGE)) };
    let wanted = match command.as_str() {
        "site" => names.is_empty(),
        "model" | "row" | "drawn" | "track" | "orders" | "draw" => names.len() == 1,
        "widen" => names.len() == 1 && found.seed.is_some() && found.limit.is_some(),
        "route" => names.len() == 1 && found.seed.is_some() && found.limit.is_some() && found.hinted_limit.is_some() && found.repair.is_some(),
        "char" | "verilog" => !names.is_empty(),
        _ => false,
    };
    if !wanted || (command == "verilog") != found.lib.is_some() {
        return Err(Error::new(USAGE));
    }
    found.command = command.clone();
    found.names = names.to_vec();
    Ok(found)
}

fn remove(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Ok(()) => Ok(()),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(error) => Err(Error::at(path, format!("cannot remove: {error}"))),
    }
}

/// A cell's sources, with the recipe's [routing] overridden from the command line.
fn load(options: &Options, tech: &Tech, name: &str) -> Result<Source> {
    let mut source = Source::load(&options.cells, name, tech)?;
    if let Some(sites) = options.sites {
        source.recipe.routing.sites = sites;
    }
    if options.metal3 {
        source.recipe.routing.metal3 = true;
    }
    Ok(source)
}

/// Write a model after removing the solution of any earlier one of that name.
fn write_model(path: &Path, text: &str) -> Result<()> {
    remove(&path.with_extension("json"))?;
    error::write_model(path, text)?;
    println!("opril: wrote {}", path.display());
    Ok(())
}

fn outputs(options: &Options, cell: &str) -> (PathBuf, PathBuf) {
    (options.build.join("gds").join(format!("{cell}.gds")), options.build.join("lef").join(format!("{cell}.lef")))
}

/// Emit each stage's model, after removing what an earlier build of the cell left.
fn model(options: &Options, tech: &Tech, name: &str) -> Result<()> {
    let (gds, lef) = outputs(options, name);
    remove(&gds)?;
    remove(&lef)?;
    let folder = options.build.join("model").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).map_err(|error| Error::at(&folder, format!("cannot remove: {error}")))?;
    }
    let source = Source::load(&options.cells, name, tech)?;
    for stage in &source.recipe.stages {
        let model = StageModel::new(&source, &stage.name, tech)?;
        write_model(&folder.join(format!("{}.pbtxt", stage.name)), &model.model().text())?;
    }
    if source.recipe.stages.is_empty() {
        println!("opril: {name} has no stage to solve");
    }
    Ok(())
}

/// Print each stage's orders as read back from the solver, with the nets along each row.
fn orders(options: &Options, tech: &Tech, name: &str) -> Result<()> {
    let source = Source::load(&options.cells, name, tech)?;
    let folder = options.build.join("model").join(name);
    for stage in &source.recipe.stages {
        let model = StageModel::new(&source, &stage.name, tech)?;
        let variants = model.read_solution(&folder.join(format!("{}.json", stage.name)))?;
        println!("{name} {}: {} orders of {} sites", stage.name, variants.len(), variants[0].sites);
        for (index, variant) in variants.iter().enumerate() {
            let rows: Vec<String> = model
                .rows()
                .into_iter()
                .map(|polarity| {
                    let row = model.ordered(variant, polarity);
                    let mut nets = vec![row[0].0.left(row[0].1).to_string()];
                    for (position, (one, flipped)) in row.iter().enumerate() {
                        if position > 0 && row[position - 1].0.right(row[position - 1].1) != one.left(*flipped) {
                            nets.push("/".to_string());
                            nets.push(one.left(*flipped).to_string());
                        }
                        nets.push(format!("({})", one.gate));
                        nets.push(one.right(*flipped).to_string());
                    }
                    let (left, right) = &variant.ends[&polarity];
                    format!("{}: {} [ends {left} {right}]", if polarity == spice::Polarity::N { "n" } else { "p" }, nets.join(" "))
                })
                .collect();
            println!("  order {index}: {}", rows.join("  "));
        }
    }
    Ok(())
}

fn model_folder(options: &Options, name: &str) -> PathBuf {
    options.build.join("model").join(name)
}

/// Each stage with the orders that its solved model allows.
fn stage_choices(options: &Options, tech: &Tech, source: &Source) -> Result<Vec<row::StageChoices>> {
    let folder = model_folder(options, &source.recipe.cell);
    let models = source.recipe.stages.iter().map(|stage| StageModel::new(source, &stage.name, tech)).collect::<Result<Vec<_>>>()?;
    let shareable = row::shareable(&models);
    let outputs: std::collections::BTreeSet<String> =
        source.recipe.pins.iter().filter(|(_, pin)| pin.direction == recipe::Direction::Output).map(|(name, _)| name.clone()).collect();
    let mut found = Vec::new();
    for model in models {
        let variants = model.read_solution(&folder.join(format!("{}.json", model.stage)))?;
        let choices = row::StageChoices::new(model, variants, &shareable, &outputs);
        if choices.shapes.is_empty() {
            return Err(Error::at(&source.recipe_path, format!("no order of stage {} puts an output's drains at one x", choices.model.stage)));
        }
        found.push(choices);
    }
    Ok(found)
}

/// Least width of a cell in sites: its lone stage's, else the row model's.
fn least_sites(options: &Options, tech: &Tech, source: &Source, choices: &[row::StageChoices]) -> Result<i64> {
    if let [only] = choices {
        return Ok(only.variants.iter().map(|variant| variant.sites).min().expect("a stage has an order"));
    }
    let rules = row::apart(source, choices)?;
    Ok(row::read_solution(tech, &model_folder(options, &source.recipe.cell).join("row.json"), choices, &rules)?.sites)
}

/// Where the stages stand: a lone stage in its order with the least signal diffusion, else the row model's
/// solution at the drawn width.
fn placement(options: &Options, tech: &Tech, source: &Source, choices: &[row::StageChoices]) -> Result<row::Placement> {
    let added = source.recipe.routing.sites;
    if let [only] = choices {
        let best = (0..only.shapes.len())
            .min_by_key(|index| (only.model.signal_columns(&only.variants[only.shapes[*index].variant]), *index))
            .expect("a stage has a shape");
        let variant = &only.variants[only.shapes[best].variant];
        return Ok(row::Placement {
            stages: vec![row::PlacedStage { stage: 0, shape: best, origin: 0 }],
            width: variant.width,
            sites: variant.sites + added,
            cut: 0,
            span: 0,
        });
    }
    let rules = row::apart(source, choices)?;
    let folder = model_folder(options, &source.recipe.cell);
    let least = row::read_solution(tech, &folder.join("row.json"), choices, &rules)?;
    if added == 0 {
        return Ok(least);
    }
    let path = folder.join(format!("{DRAWN}.json"));
    let drawn = row::read_solution(tech, &path, choices, &rules)?;
    if drawn.sites != least.sites + added {
        return Err(Error::at(&path, format!("the row is {} sites wide, not the least {} and {added} more", drawn.sites, least.sites)));
    }
    Ok(drawn)
}

/// Name of the row model at the drawn width.
const DRAWN: &str = "row_drawn";

/// Remove the named models with their solutions, and the cell's GDS and LEF, before a step that writes them or
/// whose output they are read from. A step that fails then leaves nothing that a later step would take as its own.
fn clear(options: &Options, name: &str, models: &[&str]) -> Result<()> {
    let folder = model_folder(options, name);
    for stem in models {
        remove(&folder.join(format!("{stem}.pbtxt")))?;
        remove(&folder.join(format!("{stem}.json")))?;
        if *stem == "track" {
            for extra in ["track.hint.json", "track.check.json", "track.route.json"] {
                remove(&folder.join(extra))?;
            }
            let repairs = std::fs::read_dir(&folder).into_iter().flatten().flatten().map(|entry| entry.path());
            for path in repairs.filter(|path| path.file_name().is_some_and(|name| name.to_string_lossy().starts_with("track_repair_"))) {
                remove(&path)?;
            }
        }
    }
    let (gds, lef) = outputs(options, name);
    remove(&gds)?;
    remove(&lef)
}

/// The row model at the least width.
fn row_model(options: &Options, tech: &Tech, name: &str) -> Result<()> {
    clear(options, name, &["row", DRAWN, "track"])?;
    let source = load(options, tech, name)?;
    if source.recipe.stages.len() < 2 {
        println!("opril: {name} has no row to solve");
        return Ok(());
    }
    let choices = stage_choices(options, tech, &source)?;
    let rules = row::apart(&source, &choices)?;
    write_model(&model_folder(options, name).join("row.pbtxt"), &row::model(tech, &source, &choices, &rules, None, None).text())
}

/// The widths of a cell, and the row model at the drawn width when the recipe adds sites.
fn drawn_model(options: &Options, tech: &Tech, name: &str) -> Result<()> {
    clear(options, name, &[DRAWN, "track"])?;
    let source = load(options, tech, name)?;
    if source.recipe.stages.is_empty() {
        println!("opril: {name} has no row to solve");
        return Ok(());
    }
    let choices = stage_choices(options, tech, &source)?;
    let least = least_sites(options, tech, &source, &choices)?;
    let added = source.recipe.routing.sites;
    println!("opril: {name} least width {least} sites, drawn at {} sites", least + added);
    let folder = model_folder(options, name);
    let path = folder.join(format!("{DRAWN}.pbtxt"));
    if choices.len() < 2 || added == 0 {
        return Ok(());
    }
    let rules = row::apart(&source, &choices)?;
    let least_row = row::read_solution(tech, &folder.join("row.json"), &choices, &rules)?;
    let order: Vec<usize> = least_row.stages.iter().map(|stage| stage.stage).collect();
    write_model(&path, &row::model(tech, &source, &choices, &rules, Some(least + added), Some(&order)).text())
}

/// Sites that widen's repairs grow to where the Makefile gives none.
const REPAIR: i64 = 3;

/// Write the track model and its hint, and route it where solver settings are given.
fn track_model(options: &Options, tech: &Tech, name: &str, solve: Option<&route::solve::Settings>) -> Result<()> {
    clear(options, name, &["track"])?;
    let source = load(options, tech, name)?;
    if source.recipe.stages.is_empty() {
        println!("opril: {name} has no tracks to solve");
        return Ok(());
    }
    let choices = stage_choices(options, tech, &source)?;
    let placed = placement(options, tech, &source, &choices)?;

    // print the row as placed
    println!("opril: {name} row of {} sites, worst cut {}, span {}", placed.sites, placed.cut, placed.span);
    for stage in &placed.stages {
        let choice = &choices[stage.stage];
        let shape = &choice.shapes[stage.shape];
        let mirrored = if shape.mirrored { ", mirrored" } else { "" };
        println!("  stage {}: order {}{mirrored} at {} nm", choice.model.stage, shape.variant, stage.origin);
    }

    let layout = plan::Plan::new(tech, &source, &choices, &placed)?;
    let folder = model_folder(options, name);
    let mut model = route::TrackModel::grid(tech, &layout, &source, &[])?;

    // a model above the window bound is routed in windows
    if let Some(settings) = solve {
        let size = model.model().len();
        if let Some(bound) = settings.bound.filter(|bound| size > *bound) {
            println!("opril: {name}: the whole track model holds {size} variables, more than the window bound {bound}, so it is routed in windows");
            let word = route::windows::route(tech, &layout, &source, &folder, settings, bound)?;
            println!("opril: {name} routed in windows ({word})");
            return Ok(());
        }
    }
    model.guide();
    let mut written = model.model();
    let broken = match written.broken() {
        None => "leaves variables without a value".to_string(),
        Some(list) if list.is_empty() => format!("keeps all {} constraints", written.constraints()),
        Some(list) => {
            let names: Vec<String> = list.iter().take(10).map(|index| written.constraint(*index).0).collect();
            format!("breaks {} of {} constraints: {}", list.len(), written.constraints(), names.join("; "))
        }
    };
    let (hint, missing) = written.take_hint();
    if !missing.is_empty() {
        return Err(Error::new(format!("the guide's hint of {name} gives no value to {} variables, first {}", missing.len(), missing[0])));
    }
    let path = folder.join("track.pbtxt");
    error::write_model(&path, &written.text())?;
    error::write_text(&folder.join("track.hint.json"), &hint)?;
    println!("opril: wrote {}: {}, {} variables; the guide's hint {broken}", path.display(), model.summary(), written.len());
    if let Some(settings) = solve {
        let word = route::solve::solve(&model, written.len(), &folder, settings)?;
        println!("opril: {name} routed ({word})");
    }
    Ok(())
}

/// The cuts of the windows that the route took, from its record.
fn route_cuts(folder: &Path) -> Result<Vec<i64>> {
    let path = folder.join("track.route.json");
    let value: serde_json::Value = serde_json::from_str(&error::read_text(&path)?).map_err(|problem| Error::at(&path, format!("cannot parse: {problem}")))?;
    let list = value.get("cuts").and_then(serde_json::Value::as_array).ok_or_else(|| Error::at(&path, "no list of cuts"))?;
    list.iter().map(|x| x.as_i64().ok_or_else(|| Error::at(&path, format!("the cut {x} is not a whole number")))).collect()
}

fn draw(options: &Options, tech: &Tech, name: &str) -> Result<()> {
    clear(options, name, &[])?;
    let source = load(options, tech, name)?;
    let cell = match source.recipe.kind {
        Kind::Tap => draw::tap(tech, &source),
        Kind::Fill => draw::fill(tech, &source),
        Kind::Logic => {
            let choices = stage_choices(options, tech, &source)?;
            let placed = placement(options, tech, &source, &choices)?;
            let layout = plan::Plan::new(tech, &source, &choices, &placed)?;
            let folder = model_folder(options, name);
            let model = route::TrackModel::grid(tech, &layout, &source, &route_cuts(&folder)?)?;
            let routing = model.read_solution(&folder.join("track.json"))?;
            if !routing.loose.is_empty() {
                println!("opril: {name}: left out {} items that reach no terminal: {}", routing.loose.len(), routing.loose.join(", "));
            }
            draw::logic(tech, &source, &layout, &routing)?
        }
    };
    let (gds, lef) = outputs(options, name);
    gds::write(tech, &cell, &gds)?;
    lef::write_cell(tech, &cell, &lef)?;
    println!("opril: wrote {} and {} ({} by {} nm)", gds.display(), lef.display(), cell.width, cell.height);
    Ok(())
}

/// Verilog models of the cells, with specify delays from one Liberty file.
fn verilog_models(options: &Options, tech: &Tech) -> Result<()> {
    let path = options.lib.as_ref().expect("checked with the options");
    let library = liberty::read(&error::read_text(path)?).map_err(|problem| Error::at(path, problem))?;
    let middle = verilog::middle(&library).map_err(|problem| Error::at(path, problem))?;
    for name in &options.names {
        let source = Source::load(&options.cells, name, tech)?;
        let ports: Vec<verilog::Port> = source
            .schematic
            .ports
            .iter()
            .map(|port| verilog::Port {
                name: port.clone(),
                direction: match source.recipe.pins.get(port).map(|pin| pin.direction) {
                    Some(recipe::Direction::Input) => "input",
                    Some(recipe::Direction::Output) => "output",
                    None => "inout",
                },
            })
            .collect();
        let mut functions = Vec::new();
        for port in &source.schematic.ports {
            if let Some(text) = source.recipe.pins.get(port).and_then(|pin| pin.function.as_ref()) {
                let function = logic::parse(text).map_err(|problem| Error::at(&source.recipe_path, problem))?;
                functions.push((port.clone(), function));
            }
        }
        let cell = library.child("cell", name);
        if cell.is_none() {
            return Err(Error::at(path, format!("the library has no cell {name}")));
        }
        let shown = path.file_name().map(|file| file.to_string_lossy().to_string()).unwrap_or_default();
        let text = verilog::model(name, &ports, &functions, cell, middle, &shown).map_err(|problem| Error::at(path, problem))?;
        let target = options.build.join("verilog").join(format!("{name}.v"));
        error::write_text(&target, &text)?;
        println!("opril: wrote {}", target.display());
    }
    Ok(())
}

fn run(arguments: &[String]) -> Result<()> {
    let options = options(arguments)?;
    let tech = Tech::load(&options.tech)?;
    match (options.command.as_str(), options.names.first().map(String::as_str)) {
        ("char", _) => characterise::run(&characterise::Options {
            cells: options.names.clone(),
            corners: options.corners.clone(),
            jobs: options.jobs,
            cells_folder: options.cells.clone(),
            build: options.build.clone(),
            tech: options.tech.clone(),
            limits: options.limits.clone(),
        }),
        ("verilog", _) => verilog_models(&options, &tech),
        ("site", _) => {
            let path = options.build.join("lef").join("opril_site.lef");
            lef::write_site(&tech, &path)?;
            println!("opril: wrote {}", path.display());
            Ok(())
        }
        ("model", Some(cell)) => model(&options, &tech, cell),
        ("row", Some(cell)) => row_model(&options, &tech, cell),
        ("drawn", Some(cell)) => drawn_model(&options, &tech, cell),
        ("widen", Some(cell)) => widen::run(
            &tech,
            &widen::Settings {
                cells: options.cells.clone(),
                tech: options.tech.clone(),
                build: options.build.join("widen"),
                python: options.python.clone(),
                seed: options.seed.clone().expect("checked with the options"),
                limit: options.limit.clone().expect("checked with the options"),
                track_limit: options.track_limit.clone().or_else(|| options.limit.clone()).expect("checked with the options"),
                hinted_limit: options.hinted_limit.clone().or_else(|| options.track_limit.clone()).or_else(|| options.limit.clone()).expect("checked with the options"),
                repair: options.repair.unwrap_or(REPAIR),
                window_bound: options.window_bound,
                jobs: options.jobs.unwrap_or(1),
                most: options.most,
            },
            cell,
        ),
        ("track", Some(cell)) => track_model(&options, &tech, cell, None),
        ("route", Some(cell)) => {
            let settings = route::solve::Settings {
                python: options.python.clone(),
                seed: options.seed.clone().expect("checked with the options"),
                limit: options.limit.clone().expect("checked with the options"),
                hinted_limit: options.hinted_limit.clone().expect("checked with the options"),
                repair: options.repair.expect("checked with the options"),
                bound: options.window_bound,
                jobs: options.jobs.unwrap_or(1),
            };
            track_model(&options, &tech, cell, Some(&settings))
        }
        ("orders", Some(cell)) => orders(&options, &tech, cell),
        ("draw", Some(cell)) => draw(&options, &tech, cell),
        _ => Err(Error::new(USAGE)),
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match run(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("opril: error: {error}");
            ExitCode::FAILURE
        }
    }
}
