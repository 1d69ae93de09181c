// Verilog models

use std::fmt::Write;

use crate::liberty::Group;
use crate::logic::Expr;

pub struct Port {
    pub name: String,
    pub direction: &'static str,
}

/// The delay of an arc at one grid point of its table, interpolation-free.
fn table_value(timing: &Group, kind: &str, row: usize, column: usize) -> Result<f64, String> {
    let table = timing.children(kind).next().ok_or_else(|| timing.fault(format!("the timing group has no {kind}")))?;
    let columns = table.numbers("index_2")?.len();
    let values = table.numbers("values")?;
    values.get(row * columns + column).copied().ok_or_else(|| table.fault(format!("{kind} has no entry {row}, {column}")))
}

/// The middle grid point of the library's delay template, as (slew, load) positions.
pub fn middle(library: &Group) -> Result<(usize, usize), String> {
    let template = library.children("lu_table_template").next().ok_or_else(|| library.fault("the library has no lu_table_template"))?;
    Ok((template.numbers("index_1")?.len() / 2, template.numbers("index_2")?.len() / 2))
}

/// A model with its function and, where the library times it, a specify block at one grid point.
pub fn model(name: &str, ports: &[Port], functions: &[(String, Expr)], cell: Option<&Group>, point: (usize, usize), source: &str) -> Result<String, String> {
    let mut out = String::new();
    writeln!(out, "// {name} model, written by opril char from {source}; do not edit").unwrap();
    writeln!(out, "`timescale 1ns / 1ps\n`celldefine").unwrap();
    let names: Vec<&str> = ports.iter().map(|port| port.name.as_str()).collect();
    writeln!(out, "module {name} ({});", names.join(", ")).unwrap();
    for port in ports {
        writeln!(out, "  {} {};", port.direction, port.name).unwrap();
    }
    if !functions.is_empty() {
        out.push('\n');
    }
    for (output, function) in functions {
        writeln!(out, "  assign {output} = {};", function.verilog()).unwrap();
    }
    let mut paths = Vec::new();
    for (output, _) in functions {
        let pin = cell.and_then(|cell| cell.child("pin", output)).ok_or_else(|| format!("the library has no pin {output} of {name}"))?;
        for timing in pin.children("timing") {
            let related = timing.get("related_pin").ok_or_else(|| timing.fault("the timing group has no related_pin"))?;
            let rise = table_value(timing, "cell_rise", point.0, point.1)?;
            let fall = table_value(timing, "cell_fall", point.0, point.1)?;
            paths.push(format!("    ({related} => {output}) = ({rise:.4}, {fall:.4});"));
        }
    }
    if !paths.is_empty() {
        writeln!(out, "\n  specify\n{}\n  endspecify", paths.join("\n")).unwrap();
    }
    writeln!(out, "endmodule\n`endcelldefine").unwrap();
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty;

    fn library(index_1: &str, index_2: &str) -> Group {
        liberty::read(&format!("library (x) {{\n  lu_table_template (T) {{\n    {index_1}\n    {index_2}\n  }}\n}}\n")).unwrap()
    }

    #[test]
    fn middle_of_each_index_of_the_template() {
        let found = middle(&library("index_1 (\"1, 2, 3, 4, 5, 6, 7, 8\");", "index_2 (\"1, 2, 3, 4, 5, 6, 7, 8, 9, 10\");")).unwrap();
        assert_eq!(found, (4, 5));
        let found = middle(&library("index_1 (\"1, 2, 3, 4, 5, 6, 7, 8, 9, 10\");", "index_2 (\"1, 2, 3, 4, 5, 6, 7\");")).unwrap();
        assert_eq!(found, (5, 3));
    }

    #[test]
    fn a_template_without_an_index_fails() {
        assert!(middle(&library("index_1 (\"1, 2, 3\");", "")).is_err());
        assert!(middle(&liberty::read("library (x) {\n}\n").unwrap()).is_err());
    }
}
