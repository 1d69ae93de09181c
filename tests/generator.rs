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
    opril_with(words, Path::new("tech"), build)
}

fn opril_with(words: &[&str], tech: &Path, build: &Path) -> (bool, String) {
    let done = Command::new(env!("CARGO_BIN_EXE_opril"))
        .args(words)
        .args(["--cells", CASES, "--tech"])
        .arg(tech)
        .arg("--build")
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
    assert!(!build.join("model").join("bad_model").join("inv.pbtxt").exists());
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
fn recipe_with_an_order_is_refused() {
    let build = scratch("with_order");
    let (passed, text) = opril(&["model", "with_order"], &build);
    assert!(!passed);
    assert!(text.contains("with_order/recipe.toml: the key order is no longer read, because the row model searches every order"), "{text}");
    assert!(!build.join("model").join("with_order").join("first.pbtxt").exists());
    nothing_written(&build, "with_order");
}

#[test]
fn recipe_with_negative_sites_is_refused() {
    let build = scratch("negative_sites");
    let folder = build.join("cells").join("case_buf");
    std::fs::create_dir_all(&folder).unwrap();
    for name in ["case_buf.spice", "recipe.toml"] {
        std::fs::copy(Path::new(CASES).join("case_buf").join(name), folder.join(name)).unwrap();
    }
    let recipe = folder.join("recipe.toml");
    let text = std::fs::read_to_string(&recipe).unwrap() + "\n[routing]\nsites = -1\n";
    std::fs::write(&recipe, text).unwrap();
    let done = Command::new(env!("CARGO_BIN_EXE_opril"))
        .args(["model", "case_buf", "--tech", "tech", "--cells"])
        .arg(build.join("cells"))
        .arg("--build")
        .arg(&build)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&done.stderr);
    assert!(!done.status.success());
    assert!(said.contains("[routing] sites = -1; the sites added to the least width are 0 or more"), "{said}");
}

#[test]
fn recipe_syntax_error_names_line_and_column() {
    let build = scratch("bad_toml");
    let (passed, text) = opril(&["model", "bad_toml"], &build);
    assert!(!passed);
    assert!(text.contains("bad_toml/recipe.toml: line 9, column 21: cannot parse: expected newline"), "{text}");
    nothing_written(&build, "bad_toml");
}

#[test]
fn kit_and_limits_syntax_errors_name_line_and_column() {
    let build = scratch("bad_tech");
    for (file, command) in [("sg13g2.toml", "model"), ("template.toml", "model"), ("liberty.toml", "char")] {
        let tech = build.join(format!("tech-{file}"));
        std::fs::create_dir_all(&tech).unwrap();
        for name in ["sg13g2.toml", "template.toml", "liberty.toml"] {
            std::fs::copy(Path::new("tech").join(name), tech.join(name)).unwrap();
        }
        let text = std::fs::read_to_string(tech.join(file)).unwrap();
        let line = text.trim_end().lines().count() + 1;
        std::fs::write(tech.join(file), format!("{}\noops oops\n", text.trim_end())).unwrap();
        let (passed, shown) = opril_with(&[command, "case_buf"], &tech, &build);
        assert!(!passed);
        assert!(shown.contains(&format!("{file}: line {line}, column 6: cannot parse: expected `.`, `=`")), "{shown}");
    }

    let limits = build.join("limits.toml");
    std::fs::write(&limits, "[[corner]]\nname = \"typ\"\nprocess = typ\n").unwrap();
    let (passed, shown) = opril(&["char", "case_buf", "--limits", limits.to_str().unwrap()], &build);
    assert!(!passed);
    assert!(shown.contains("limits.toml: line 3, column 11: cannot parse: invalid string"), "{shown}");
}

#[test]
fn width_without_unit_names_the_schematic_line() {
    let build = scratch("no_unit");
    let (passed, text) = opril(&["model", "no_unit"], &build);
    assert!(!passed);
    assert!(text.contains("no_unit/no_unit.spice: line 4: XMP0: w=2.24 in 1 finger is 2240000 um a finger"), "{text}");
    assert!(text.contains("(a size without a unit is in metres)"), "{text}");
    nothing_written(&build, "no_unit");
}

/// `opril model` on a case that the checks refuse: its message, and no model, GDS or LEF.
fn refused_before_the_models(cell: &str, message: &str) {
    let build = scratch(cell);
    let (passed, text) = opril(&["model", cell], &build);
    assert!(!passed);
    assert!(text.contains(message), "{text}");
    assert!(!build.join("model").join(cell).exists(), "a model was written");
    nothing_written(&build, cell);
}

#[test]
fn input_on_a_track_without_its_pads_is_refused_before_the_models() {
    refused_before_the_models(
        "case_pin_off_pads",
        "case_pin_off_pads/recipe.toml: input G is on track 6, where it has no gate pad; it drives no PMOS gate",
    );
}

#[test]
fn input_track_without_a_pad_is_refused_before_the_models() {
    refused_before_the_models(
        "input_track8",
        "input_track8/recipe.toml: input A is on track 8, where no pad of its PMOS gates keeps Gat.d and Cnt.e from their Activ; its pads may stand on tracks 6, 7",
    );
}

#[test]
fn input_on_diffusion_only_is_refused_before_the_models() {
    refused_before_the_models("tg_latch", "tg_latch/recipe.toml: input D reaches no gate; an input's pin bar is its gate pad");
}

#[test]
fn undriven_nets_are_refused_before_the_models() {
    for (cell, line) in [("undriven_gate", 4), ("undriven_buffer", 5)] {
        refused_before_the_models(cell, &format!("{cell}/{cell}.spice: line {line}: the net hang reaches only gates, so nothing drives it"));
    }
}

#[test]
fn net_of_one_terminal_is_refused_before_the_models() {
    refused_before_the_models("single_terminal", "single_terminal/single_terminal.spice: line 4: the net n1 has a single terminal");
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

/// The inverter drawn from solutions written out here, against figures worked out from the rules.
#[test]
fn inverter_from_a_worked_solution() {
    // Gate centres: 0.18 (PMOS side) + 0.34 (end Activ) + 0.065 (half gate) = 0.585 um,
    // then one pitch of 0.51 um over Y, shared by two gates of one net, and the same end again:
    // 1.68 um, so 4 sites of 0.48 um. The supply ends have their contacts 0.255 um from the gate.
    // Rows VSS (A) Y (A) VSS and VDD (A) Y (A) VDD.
    // Gate area on A: (1.48 + 2.24) um * 0.13 um = 0.4836 um2, the figure of the kit's sg13g2_inv_2.
    let build = scratch("worked");
    let folder = build.join("model").join("opril_inv_2");
    std::fs::create_dir_all(&folder).unwrap();
    let stage = r#"{"status": "optimal", "solutions": [{
        "col_XMN0_0": 0, "flip_XMN0_0": false, "col_XMN0_1": 1, "flip_XMN0_1": true,
        "col_XMP0_0": 0, "flip_XMP0_0": false, "col_XMP0_1": 1, "flip_XMP0_1": true,
        "cost_n_0": 510, "end_n_left": 2, "end_n_right": 2, "off_n_left": 255, "off_n_right": 255,
        "cost_p_0": 510, "end_p_left": 1, "end_p_right": 1, "off_p_left": 255, "off_p_right": 255,
        "x_0": 585, "x_1": 1095, "width": 1680, "sites": 4}]}"#;
    std::fs::write(folder.join("inv.json"), stage).unwrap();

    // Centred in 1.92 um, the gates stand at 0.705 and 1.215 um and Y's riser at 0.96 um. The routing is the one
    // that solver/solve.py wrote for the track model of this placement (seed 1, limit 60): A's pads stand at
    // 0.45 um on tracks 4 and 6, joined by Metal1 at 0.24 um, and the band contact at 1.44 um is strapped to VDD.
    std::fs::copy(Path::new(CASES).join("inv_track.json"), folder.join("track.json")).unwrap();
    std::fs::write(folder.join("track.route.json"), r#"{"cuts": []}"#).unwrap();

    let done = Command::new(env!("CARGO_BIN_EXE_opril"))
        .args(["draw", "opril_inv_2", "--cells", "cells", "--tech", "tech", "--build"])
        .arg(&build)
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .output()
        .unwrap();
    println!("{}", String::from_utf8_lossy(&done.stdout));
    assert!(done.status.success(), "{}", String::from_utf8_lossy(&done.stderr));
    let lef = std::fs::read_to_string(build.join("lef").join("opril_inv_2.lef")).unwrap();
    assert!(lef.contains("SIZE 1.92 BY 5.04 ;"), "{lef}");
    assert!(lef.contains("ANTENNAGATEAREA 0.4836 LAYER Metal1 ;"), "{lef}");
}

/// The two-stage case with the solutions that solver/solve.py wrote for its models, copied into a fresh build
/// folder with the track solution changed.
fn buffer_with(name: &str, change: impl Fn(&mut serde_json::Value)) -> (bool, String, PathBuf) {
    let build = scratch(name);
    let folder = build.join("model").join("case_buf");
    std::fs::create_dir_all(&folder).unwrap();
    for stem in ["first", "last", "row"] {
        std::fs::copy(Path::new(CASES).join("case_buf").join(format!("{stem}.json")), folder.join(format!("{stem}.json"))).unwrap();
    }
    let text = std::fs::read_to_string(Path::new(CASES).join("case_buf").join("track.json")).unwrap();
    let mut routing: serde_json::Value = serde_json::from_str(&text).unwrap();
    change(&mut routing["solutions"][0]);
    std::fs::write(folder.join("track.json"), routing.to_string()).unwrap();
    std::fs::write(folder.join("track.route.json"), r#"{"cuts": []}"#).unwrap();
    let (passed, text) = opril(&["draw", "case_buf"], &build);
    (passed, text, build)
}

#[test]
fn drawing_needs_the_cuts_of_the_route() {
    let (passed, _, build) = buffer_with("route_record", |_| {});
    assert!(passed);
    let folder = build.join("model").join("case_buf");
    std::fs::write(folder.join("track.route.json"), r#"{"cuts": [12.5]}"#).unwrap();
    let (passed, text) = opril(&["draw", "case_buf"], &build);
    assert!(!passed && text.contains("the cut 12.5 is not a whole number"), "{text}");
    std::fs::write(folder.join("track.route.json"), r#"{"outcome": "found"}"#).unwrap();
    let (passed, text) = opril(&["draw", "case_buf"], &build);
    assert!(!passed && text.contains("no list of cuts"), "{text}");
    std::fs::remove_file(folder.join("track.route.json")).unwrap();
    let (passed, text) = opril(&["draw", "case_buf"], &build);
    assert!(!passed && text.contains("track.route.json"), "{text}");
}

#[test]
fn buffer_from_its_solutions() {
    let (passed, text, build) = buffer_with("buffer", |_| {});
    assert!(passed, "{text}");
    assert!(build.join("gds").join("case_buf.gds").exists());
}

#[test]
fn net_cut_apart_is_rejected() {
    let (passed, text, build) = buffer_with("unassigned", |solution| {
        solution["v1_870_3__y"] = serde_json::json!(0);
    });
    assert!(!passed);
    assert!(text.contains("case_buf/track.json: the net y does not reach one of its terminals"), "{text}");
    nothing_written(&build, "case_buf");
}

#[test]
fn node_of_two_nets_is_rejected() {
    let (passed, text, build) = buffer_with("shared", |solution| {
        solution["n1_870_4__A"] = serde_json::json!(1);
    });
    assert!(!passed);
    assert!(text.contains("case_buf/track.json: n1_870_4 is owned by both"), "{text}");
    nothing_written(&build, "case_buf");
}

#[test]
fn two_pads_of_one_group_are_rejected() {
    let (passed, text, build) = buffer_with("two_pads", |solution| {
        solution["pad_0_870_4"] = serde_json::json!(1);
    });
    assert!(!passed);
    assert!(text.contains("case_buf/track.json: a terminal of A has 2 places chosen, not one"), "{text}");
    nothing_written(&build, "case_buf");
}

#[test]
fn band_without_contact_is_rejected() {
    let (passed, text, build) = buffer_with("no_band", |solution| {
        solution["band_960"] = serde_json::json!(0);
        solution["band_1440"] = serde_json::json!(0);
    });
    assert!(!passed);
    assert!(text.contains("case_buf/track.json: the tie band contacts at [] leave the band more than 6000 nm from a contact (LU.d)"), "{text}");
    nothing_written(&build, "case_buf");
}

#[test]
fn flag_other_than_zero_or_one_is_rejected() {
    let (passed, text, build) = buffer_with("two", |solution| {
        solution["bar_X_2"] = serde_json::json!(2);
    });
    assert!(!passed);
    assert!(text.contains("case_buf/track.json: bar_X_2 is 2, neither 0 nor 1"), "{text}");
    nothing_written(&build, "case_buf");
}

/// The track model of the two-stage case, written with and without Metal3.
fn buffer_track(name: &str, words: &[&str]) -> String {
    let build = scratch(name);
    let folder = build.join("model").join("case_buf");
    std::fs::create_dir_all(&folder).unwrap();
    for stem in ["first", "last", "row"] {
        std::fs::copy(Path::new(CASES).join("case_buf").join(format!("{stem}.json")), folder.join(format!("{stem}.json"))).unwrap();
    }
    let mut all = vec!["track", "case_buf"];
    all.extend_from_slice(words);
    let (passed, text) = opril(&all, &build);
    assert!(passed, "{text}");
    std::fs::read_to_string(folder.join("track.pbtxt")).unwrap()
}

#[test]
fn metal3_runs_along_the_tracks_only() {
    let plain = buffer_track("two_layers", &[]);
    assert!(plain.contains("name: \"h2_") && plain.contains("name: \"v2_") && plain.contains("name: \"via1_"));
    assert!(!plain.contains("name: \"n3_") && !plain.contains("name: \"via2_"));
    let three = buffer_track("three_layers", &["--metal3"]);
    assert!(three.contains("name: \"h3_") && three.contains("name: \"via2_"), "no Metal3 wires or Via2");
    assert!(!three.contains("name: \"v3_"), "Metal3 crosses the tracks");
    assert!(three.starts_with("# track model of case_buf: Metal1, Metal2 and Metal3"));
    assert!(three.contains("# accept: feasible"));
}

/// Files of the steps after the stage models, each written as "stale".
const LATER: [&str; 6] = ["row.pbtxt", "row.json", "row_drawn.pbtxt", "row_drawn.json", "track.pbtxt", "track.json"];

fn plant_stale(build: &Path, cell: &str) {
    let folder = build.join("model").join(cell);
    std::fs::create_dir_all(&folder).unwrap();
    for name in LATER {
        std::fs::write(folder.join(name), "stale").unwrap();
    }
    for (folder, suffix) in [("gds", "gds"), ("lef", "lef")] {
        std::fs::create_dir_all(build.join(folder)).unwrap();
        std::fs::write(build.join(folder).join(format!("{cell}.{suffix}")), "stale").unwrap();
    }
}

#[test]
fn failed_row_drawn_and_track_remove_their_views() {
    for (step, kept) in [("row", 0), ("drawn", 2), ("track", 4)] {
        println!("failed {step}: the files of the steps before it stay");
        let build = scratch(&format!("stale_{step}"));
        plant_stale(&build, "case_buf");
        let folder = build.join("model").join("case_buf");
        std::fs::copy(Path::new(CASES).join("case_buf").join("first.json"), folder.join("first.json")).unwrap();
        let (passed, text) = opril(&[step, "case_buf"], &build);
        assert!(!passed, "{text}");
        assert!(text.contains("case_buf/last.json: cannot read"), "{text}");
        for (index, name) in LATER.iter().enumerate() {
            assert_eq!(folder.join(name).exists(), index < kept, "opril {step} and {name}");
        }
        nothing_written(&build, "case_buf");
    }
}

#[test]
fn failed_draw_removes_the_last_views() {
    let build = scratch("stale_draw");
    plant_stale(&build, "case_buf");
    let folder = build.join("model").join("case_buf");
    for stem in ["first", "last", "row"] {
        std::fs::copy(Path::new(CASES).join("case_buf").join(format!("{stem}.json")), folder.join(format!("{stem}.json"))).unwrap();
    }
    let text = std::fs::read_to_string(Path::new(CASES).join("case_buf").join("track.json")).unwrap();
    std::fs::write(folder.join("track.json"), &text[..text.len() / 2]).unwrap();
    std::fs::write(folder.join("track.route.json"), r#"{"cuts": []}"#).unwrap();
    let (passed, text) = opril(&["draw", "case_buf"], &build);
    assert!(!passed);
    assert!(text.contains("case_buf/track.json: "), "{text}");
    nothing_written(&build, "case_buf");
}

/// A build folder for `opril char case_buf` with the case's cut netlist, a LEF and a library of each corner.
fn char_build(name: &str) -> PathBuf {
    let build = scratch(name);
    for folder in ["extracted", "lef", "lib"] {
        std::fs::create_dir_all(build.join(folder)).unwrap();
    }
    std::fs::copy("tests/cases/char/case_buf_cut.spice", build.join("extracted").join("case_buf.spice")).unwrap();
    std::fs::write(build.join("lef").join("case_buf.lef"), "MACRO case_buf\n  SIZE 2.88 BY 5.04 ;\nEND case_buf\n").unwrap();
    for corner in ["typ_1p20V_25C", "slow_1p08V_125C"] {
        std::fs::write(build.join("lib").join(format!("opril_{corner}.lib")), "stale").unwrap();
    }
    build
}

fn library(build: &Path, corner: &str) -> bool {
    build.join("lib").join(format!("opril_{corner}.lib")).exists()
}

#[test]
fn failed_char_removes_its_libraries_and_shows_the_log_error() {
    let build = char_build("stale_char");

    // give the case a load index of its own, so that its runs start
    let tech = build.join("tech");
    std::fs::create_dir_all(&tech).unwrap();
    for name in ["sg13g2.toml", "template.toml", "liberty.toml"] {
        std::fs::copy(Path::new("tech").join(name), tech.join(name)).unwrap();
    }
    let settings = std::fs::read_to_string(tech.join("liberty.toml")).unwrap()
        + "\n[load.case_buf]\nkit = \"sg13g2_buf_1\"\nindex_2 = [0.001, 0.002, 0.004, 0.0095, 0.02, 0.04, 0.08, 0.15, 0.3]\n";
    std::fs::write(tech.join("liberty.toml"), settings).unwrap();
    let (passed, text) = opril_with(&["char", "case_buf", "--jobs", "1"], &tech, &build);
    assert!(!passed);
    assert!(
        text.contains("ngspice exited with exit status: 1, and the log's first error line is 'Error: Mismatch of .subckt ... .ends statements!' (18 of 18 runs failed)"),
        "{text}"
    );
    assert!(!library(&build, "typ_1p20V_25C") && !library(&build, "slow_1p08V_125C"), "a library stayed");
}

#[test]
fn char_at_one_corner_removes_only_that_library() {
    let build = char_build("stale_char_corner");
    let (passed, text) = opril(&["char", "case_buf", "--jobs", "1", "--corner", "typ_1p20V_25C", "--corner", "nowhere"], &build);
    assert!(!passed);
    assert!(text.contains("opril.limits.toml: there is no corner nowhere"), "{text}");
    assert!(!library(&build, "typ_1p20V_25C"));
    assert!(library(&build, "slow_1p08V_125C"));
}

#[test]
fn char_with_unreadable_settings_removes_every_library() {
    let build = char_build("stale_char_settings");
    let tech = build.join("tech");
    std::fs::create_dir_all(&tech).unwrap();
    for name in ["sg13g2.toml", "template.toml"] {
        std::fs::copy(Path::new("tech").join(name), tech.join(name)).unwrap();
    }
    std::fs::write(tech.join("liberty.toml"), "library = \"opril\"\n").unwrap();
    std::fs::write(build.join("lib").join("other.lib"), "stale").unwrap();
    let (passed, text) = opril_with(&["char", "case_buf"], &tech, &build);
    assert!(!passed);
    assert!(text.contains("liberty.toml: "), "{text}");
    assert!(std::fs::read_dir(build.join("lib")).unwrap().next().is_none(), "a library stayed");
}
