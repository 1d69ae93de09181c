// OPRIL cell generator

mod draw;
mod error;
mod gds;
mod geom;
mod lef;
mod recipe;
mod spice;
mod stage;
mod tech;

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use error::{Error, Result};
use recipe::{Kind, Source};
use stage::StageModel;
use tech::Tech;

const USAGE: &str = "usage: opril model CELL | opril orders CELL | opril draw CELL | opril site
options: --cells DIR (cells)  --tech DIR (tech)  --build DIR (build)";

struct Options {
    command: String,
    cell: Option<String>,
    cells: PathBuf,
    tech: PathBuf,
    build: PathBuf,
}

fn options(arguments: &[String]) -> Result<Options> {
    let mut found = Options {
        command: String::new(),
        cell: None,
        cells: PathBuf::from("cells"),
        tech: PathBuf::from("tech"),
        build: PathBuf::from("build"),
    };
    let mut words = arguments.iter();
    let mut plain = Vec::new();
    while let Some(word) = words.next() {
        let mut value = |name: &str| words.next().cloned().ok_or_else(|| Error::new(format!("{name} needs a value")));
        match word.as_str() {
            "--cells" => found.cells = PathBuf::from(value("--cells")?),
            "--tech" => found.tech = PathBuf::from(value("--tech")?),
            "--build" => found.build = PathBuf::from(value("--build")?),
            other if other.starts_with("--") => return Err(Error::new(format!("unknown option {other}\n{USAGE}"))),
            other => plain.push(other.to_string()),
        }
    }
    match plain.as_slice() {
        [command] if command == "site" => found.command = command.clone(),
        [command, cell] if ["model", "orders", "draw"].contains(&command.as_str()) => {
            found.command = command.clone();
            found.cell = Some(cell.clone());
        }
        _ => return Err(Error::new(USAGE)),
    }
    Ok(found)
}

fn remove(path: &Path) -> Result<()> {
    match std::fs::remove_file(path) {
        Ok(()) => Ok(()),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(error) => Err(Error::at(path, format!("cannot remove: {error}"))),
    }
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
        let path = folder.join(format!("{}.smt2", stage.name));
        error::write_text(&path, &model.smt())?;
        println!("opril: wrote {}", path.display());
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

fn draw(options: &Options, tech: &Tech, name: &str) -> Result<()> {
    let source = Source::load(&options.cells, name, tech)?;
    let cell = match source.recipe.kind {
        Kind::Tap => draw::tap(tech, &source),
        Kind::Fill => draw::fill(tech, &source),
        Kind::Logic => {
            let folder = options.build.join("model").join(name);
            let mut stages = Vec::new();
            for stage in &source.recipe.stages {
                let model = StageModel::new(&source, &stage.name, tech)?;
                let variants = model.read_solution(&folder.join(format!("{}.json", stage.name)))?;
                stages.push((model, variants));
            }
            logic_cell(tech, &source, stages)?
        }
    };
    let (gds, lef) = outputs(options, name);
    gds::write(tech, &cell, &gds)?;
    lef::write_cell(tech, &cell, &lef)?;
    println!("opril: wrote {} and {} ({} by {} nm)", gds.display(), lef.display(), cell.width, cell.height);
    Ok(())
}

/// Draw the first variant that wires, trying those with the least signal diffusion first.
fn logic_cell(tech: &Tech, source: &Source, stages: Vec<(StageModel, Vec<stage::Variant>)>) -> Result<geom::Cell> {
    let [(model, variants)] = stages.as_slice() else {
        return Err(Error::at(&source.recipe_path, format!("{} stages need the row model, which this generator does not have yet", stages.len())));
    };
    let mut order: Vec<usize> = (0..variants.len()).collect();
    order.sort_by_key(|index| (model.signal_columns(&variants[*index]), *index));
    let mut first_error = None;
    for index in order {
        match draw::logic(tech, source, &[(model.clone(), variants[index].clone())]) {
            Ok(cell) => return Ok(cell),
            Err(error) => {
                first_error.get_or_insert(error);
            }
        }
    }
    Err(first_error.expect("at least one variant"))
}

fn run(arguments: &[String]) -> Result<()> {
    let options = options(arguments)?;
    let tech = Tech::load(&options.tech)?;
    match (options.command.as_str(), options.cell.as_deref()) {
        ("site", _) => {
            let path = options.build.join("lef").join("opril_site.lef");
            lef::write_site(&tech, &path)?;
            println!("opril: wrote {}", path.display());
            Ok(())
        }
        ("model", Some(cell)) => model(&options, &tech, cell),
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
