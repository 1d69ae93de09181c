// Generator input errors

use std::path::{Path, PathBuf};
use std::process::Command;

const CASES: &str = "tests/cases/generator";

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("opril-generator-{}-{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn opril(words: &[&str], build: &Path) -> (bool, String) {
    let done = Command::new(env!("CARGO_BIN_EXE_opril"))
        .args(words)
        .args(["--cells", CASES, "--tech", "tech", "--build"])
        .arg(build)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&done.stderr).to_string() + &String::from_utf8_lossy(&done.stdout);
    println!("opril {}: {}", words.join(" "), text.trim());
    (done.status.success(), text)
}

fn nothing_written(build: &Path, cell: &str) {
    assert!(!build.join("gds").join(format!("{cell}.gds")).exists(), "a GDS was written");
    assert!(!build.join("lef").join(format!("{cell}.lef")).exists(), "a LEF was written");
}

#[test]
fn unknown_device_model_names_the_schematic() {
    let build = scratch("bad_model");
    let (passed, text) = opril(&["model", "bad_model"], &build);
    assert!(!passed);
    assert!(text.contains("bad_model/bad_model.spice: line 3:"), "{text}");
    assert!(text.contains("unknown device model sg13_lv_nfet"), "{text}");
    assert!(!build.join("model").join("bad_model").join("inv.smt2").exists());
    nothing_written(&build, "bad_model");
}

#[test]
fn missing_ends_names_the_schematic() {
    let build = scratch("no_ends");
    let (passed, text) = opril(&["model", "no_ends"], &build);
    assert!(!passed);
    assert!(text.contains("no_ends/no_ends.spice: the .subckt no_ends has no .ends"), "{text}");
    nothing_written(&build, "no_ends");
}

#[test]
fn recipe_with_a_missing_device_names_the_recipe() {
    let build = scratch("missing_device");
    let (passed, text) = opril(&["model", "missing_device"], &build);
    assert!(!passed);
    assert!(text.contains("missing_device/recipe.toml: stage inv names the device XMN9"), "{text}");
    nothing_written(&build, "missing_device");
}

#[test]
fn solution_without_a_variable_names_the_solution() {
    let build = scratch("no_variable");
    let folder = build.join("model").join("no_variable");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(Path::new(CASES).join("no_variable").join("inv.json"), folder.join("inv.json")).unwrap();
    let (passed, text) = opril(&["draw", "no_variable"], &build);
    assert!(!passed);
    assert!(text.contains("no_variable/inv.json: solution 0 has no boolean value for flip_XMP0_0"), "{text}");
    nothing_written(&build, "no_variable");
}

#[test]
fn missing_solution_names_the_file() {
    let build = scratch("no_solution");
    let (passed, text) = opril(&["draw", "no_variable"], &build);
    assert!(!passed);
    assert!(text.contains("no_variable/inv.json: cannot read"), "{text}");
    nothing_written(&build, "no_variable");
}

#[test]
fn failed_model_removes_the_last_views() {
    let build = scratch("stale");
    for (folder, suffix) in [("gds", "gds"), ("lef", "lef")] {
        std::fs::create_dir_all(build.join(folder)).unwrap();
        std::fs::write(build.join(folder).join(format!("bad_model.{suffix}")), "stale").unwrap();
    }
    let (passed, _) = opril(&["model", "bad_model"], &build);
    assert!(!passed);
    nothing_written(&build, "bad_model");
}
