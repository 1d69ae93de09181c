// Liberty writer

use std::fmt::Write;

use crate::logic::Sense;

/// A table of measured values; a point that was not measured stays None and stops the write.
#[derive(Clone, Debug)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<Option<f64>>>,
}

impl Table {
    pub fn new(index_1: &[f64], index_2: &[f64]) -> Table {
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: vec![vec![None; index_2.len()]; index_1.len()] }
    }

    pub fn get(&self, row: usize, column: usize) -> Option<f64> {
        self.values.get(row).and_then(|values| values.get(column)).copied().flatten()
    }
}

#[derive(Clone, Debug)]
pub struct Timing {
    pub related: String,
    pub sense: Sense,
    pub cell_rise: Table,
    pub rise_transition: Table,
    pub cell_fall: Table,
    pub fall_transition: Table,
}

#[derive(Clone, Debug)]
pub struct Power {
    pub related: String,
    pub rise: Table,
    pub fall: Table,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub output: bool,
    pub function: Option<String>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub timings: Vec<Timing>,
    pub powers: Vec<Power>,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub leakage: Vec<(String, f64)>,
    pub pins: Vec<Pin>,
}

#[derive(Clone, Debug)]
pub struct Header {
    pub name: String,
    pub comment: String,
    pub vdd: f64,
    pub temperature: f64,
    pub time_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub input_threshold_pct: f64,
    pub output_threshold_pct: f64,
    pub slew_lower_threshold_pct: f64,
    pub slew_upper_threshold_pct: f64,
    pub slew_derate_from_library: f64,
    pub default_max_transition: f64,
    pub delay_template: String,
    pub power_template: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

/// A number with six significant digits, as characterisers print them.
pub fn number(value: f64) -> String {
    if value == 0.0 {
        return "0".into();
    }
    let exponent = value.abs().log10().floor() as i32;
    if (-4..6).contains(&exponent) {
        let decimals = (5 - exponent).max(0) as usize;
        let text = format!("{value:.decimals$}");
        let text = if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text };
        if text == "-0" { "0".into() } else { text }
    } else {
        let text = format!("{value:.5e}");
        let (mantissa, power) = text.split_once('e').expect("scientific form");
        let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
        format!("{mantissa}e{power}")
    }
}

pub fn list(values: &[f64]) -> String {
    values.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

fn table(out: &mut String, indent: &str, kind: &str, template: &str, found: &Table, place: &str) -> Result<(), String> {
    writeln!(out, "{indent}{kind} ({template}) {{").unwrap();
    writeln!(out, "{indent}  index_1 (\"{}\");", list(&found.index_1)).unwrap();
    writeln!(out, "{indent}  index_2 (\"{}\");", list(&found.index_2)).unwrap();
    writeln!(out, "{indent}  values ( \\").unwrap();
    for (row, values) in found.values.iter().enumerate() {
        let mut texts = Vec::new();
        for (column, value) in values.iter().enumerate() {
            let value = value.ok_or_else(|| format!("{place} {kind} has no value at index_1 {row}, index_2 {column}"))?;
            texts.push(number(value));
        }
        let end = if row + 1 == found.values.len() { " \\" } else { ", \\" };
        writeln!(out, "{indent}    \"{}\"{end}", texts.join(", ")).unwrap();
    }
    writeln!(out, "{indent}  );").unwrap();
    writeln!(out, "{indent}}}").unwrap();
    Ok(())
}

fn sense(sense: Sense) -> &'static str {
    match sense {
        Sense::Positive => "positive_unate",
        Sense::Negative => "negative_unate",
        Sense::Non => "non_unate",
    }
}

/// The library as text, or the first entry that is missing.
pub fn write(header: &Header, cells: &[Cell]) -> Result<String, String> {
    let mut out = String::new();
    let h = header;
    let o = &mut out;
    writeln!(o, "library ({}) {{", h.name).unwrap();
    writeln!(o, "  comment : \"{}\";", h.comment).unwrap();
    writeln!(o, "  delay_model : table_lookup;").unwrap();
    writeln!(o, "  capacitive_load_unit ({},{});", number(h.capacitive_load_unit.0), h.capacitive_load_unit.1).unwrap();
    writeln!(o, "  current_unit : \"{}\";", h.current_unit).unwrap();
    writeln!(o, "  leakage_power_unit : \"{}\";", h.leakage_power_unit).unwrap();
    writeln!(o, "  pulling_resistance_unit : \"{}\";", h.pulling_resistance_unit).unwrap();
    writeln!(o, "  time_unit : \"{}\";", h.time_unit).unwrap();
    writeln!(o, "  voltage_unit : \"{}\";", h.voltage_unit).unwrap();
    writeln!(o, "  default_cell_leakage_power : 0;").unwrap();
    writeln!(o, "  default_fanout_load : 1;").unwrap();
    writeln!(o, "  default_inout_pin_cap : 0;").unwrap();
    writeln!(o, "  default_input_pin_cap : 0;").unwrap();
    writeln!(o, "  default_output_pin_cap : 0;").unwrap();
    writeln!(o, "  default_leakage_power_density : 0;").unwrap();
    writeln!(o, "  default_max_transition : {};", number(h.default_max_transition)).unwrap();
    for edge in ["fall", "rise"] {
        writeln!(o, "  input_threshold_pct_{edge} : {};", number(h.input_threshold_pct)).unwrap();
        writeln!(o, "  output_threshold_pct_{edge} : {};", number(h.output_threshold_pct)).unwrap();
        writeln!(o, "  slew_lower_threshold_pct_{edge} : {};", number(h.slew_lower_threshold_pct)).unwrap();
        writeln!(o, "  slew_upper_threshold_pct_{edge} : {};", number(h.slew_upper_threshold_pct)).unwrap();
    }
    writeln!(o, "  slew_derate_from_library : {};", number(h.slew_derate_from_library)).unwrap();
    writeln!(o, "  nom_process : 1;").unwrap();
    writeln!(o, "  nom_temperature : {};", number(h.temperature)).unwrap();
    writeln!(o, "  nom_voltage : {};", number(h.vdd)).unwrap();
    writeln!(o, "  voltage_map (VDD, {});", number(h.vdd)).unwrap();
    writeln!(o, "  voltage_map (VSS, 0);").unwrap();
    writeln!(o, "  operating_conditions ({}) {{", h.name).unwrap();
    writeln!(o, "    process : 1;").unwrap();
    writeln!(o, "    temperature : {};", number(h.temperature)).unwrap();
    writeln!(o, "    voltage : {};", number(h.vdd)).unwrap();
    writeln!(o, "  }}").unwrap();
    writeln!(o, "  default_operating_conditions : {};", h.name).unwrap();
    for (kind, name, variable) in [
        ("lu_table_template", &h.delay_template, "input_net_transition"),
        ("power_lut_template", &h.power_template, "input_transition_time"),
    ] {
        writeln!(o, "  {kind} ({name}) {{").unwrap();
        writeln!(o, "    variable_1 : {variable};").unwrap();
        writeln!(o, "    variable_2 : total_output_net_capacitance;").unwrap();
        writeln!(o, "    index_1 (\"{}\");", list(&h.index_1)).unwrap();
        writeln!(o, "    index_2 (\"{}\");", list(&h.index_2)).unwrap();
        writeln!(o, "  }}").unwrap();
    }

    for cell in cells {
        writeln!(o, "  cell ({}) {{", cell.name).unwrap();
        writeln!(o, "    area : {};", number(cell.area)).unwrap();
        if !cell.leakage.is_empty() {
            let mean = cell.leakage.iter().map(|(_, value)| value).sum::<f64>() / cell.leakage.len() as f64;
            writeln!(o, "    cell_leakage_power : {};", number(mean)).unwrap();
            for (when, value) in &cell.leakage {
                writeln!(o, "    leakage_power () {{").unwrap();
                writeln!(o, "      value : {};", number(*value)).unwrap();
                // a cell without inputs, such as a tie cell, has one state and no condition
                if !when.is_empty() {
                    writeln!(o, "      when : \"{when}\";").unwrap();
                }
                writeln!(o, "      related_pg_pin : VDD;").unwrap();
                writeln!(o, "    }}").unwrap();
            }
        }
        writeln!(o, "    pg_pin (VDD) {{").unwrap();
        writeln!(o, "      pg_type : primary_power;").unwrap();
        writeln!(o, "      voltage_name : VDD;").unwrap();
        writeln!(o, "    }}").unwrap();
        writeln!(o, "    pg_pin (VSS) {{").unwrap();
        writeln!(o, "      pg_type : primary_ground;").unwrap();
        writeln!(o, "      voltage_name : VSS;").unwrap();
        writeln!(o, "    }}").unwrap();
        for pin in &cell.pins {
            let place = format!("{} pin {}", cell.name, pin.name);
            writeln!(o, "    pin ({}) {{", pin.name).unwrap();
            writeln!(o, "      direction : {};", if pin.output { "output" } else { "input" }).unwrap();
            writeln!(o, "      related_power_pin : VDD;").unwrap();
            writeln!(o, "      related_ground_pin : VSS;").unwrap();
            if let Some(function) = &pin.function {
                writeln!(o, "      function : \"{function}\";").unwrap();
            }
            if !pin.output {
                let rise = pin.rise_capacitance.ok_or_else(|| format!("{place} has no rise capacitance"))?;
                let fall = pin.fall_capacitance.ok_or_else(|| format!("{place} has no fall capacitance"))?;
                writeln!(o, "      capacitance : {};", number((rise + fall) / 2.0)).unwrap();
                writeln!(o, "      rise_capacitance : {};", number(rise)).unwrap();
                writeln!(o, "      fall_capacitance : {};", number(fall)).unwrap();
            }
            if let Some(value) = pin.max_transition {
                writeln!(o, "      max_transition : {};", number(value)).unwrap();
            }
            if let Some(value) = pin.max_capacitance {
                writeln!(o, "      max_capacitance : {};", number(value)).unwrap();
            }
            for timing in &pin.timings {
                writeln!(o, "      timing () {{").unwrap();
                writeln!(o, "        related_pin : \"{}\";", timing.related).unwrap();
                writeln!(o, "        timing_sense : {};", sense(timing.sense)).unwrap();
                writeln!(o, "        timing_type : combinational;").unwrap();
                let here = format!("{place} from {}", timing.related);
                table(o, "        ", "cell_rise", &h.delay_template, &timing.cell_rise, &here)?;
                table(o, "        ", "rise_transition", &h.delay_template, &timing.rise_transition, &here)?;
                table(o, "        ", "cell_fall", &h.delay_template, &timing.cell_fall, &here)?;
                table(o, "        ", "fall_transition", &h.delay_template, &timing.fall_transition, &here)?;
                writeln!(o, "      }}").unwrap();
            }
            for power in &pin.powers {
                writeln!(o, "      internal_power () {{").unwrap();
                writeln!(o, "        related_pin : \"{}\";", power.related).unwrap();
                writeln!(o, "        related_pg_pin : VDD;").unwrap();
                let here = format!("{place} from {}", power.related);
                table(o, "        ", "rise_power", &h.power_template, &power.rise, &here)?;
                table(o, "        ", "fall_power", &h.power_template, &power.fall, &here)?;
                writeln!(o, "      }}").unwrap();
            }
            writeln!(o, "    }}").unwrap();
        }
        writeln!(o, "  }}").unwrap();
    }
    writeln!(o, "}}").unwrap();
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    pub(super) fn header() -> Header {
        Header {
            name: "test".into(),
            comment: "test".into(),
            vdd: 1.2,
            temperature: 25.0,
            time_unit: "1ns".into(),
            capacitive_load_unit: (1.0, "pf".into()),
            voltage_unit: "1V".into(),
            current_unit: "1uA".into(),
            leakage_power_unit: "1pW".into(),
            pulling_resistance_unit: "1kohm".into(),
            input_threshold_pct: 50.0,
            output_threshold_pct: 50.0,
            slew_lower_threshold_pct: 20.0,
            slew_upper_threshold_pct: 80.0,
            slew_derate_from_library: 1.0,
            default_max_transition: 2.5074,
            delay_template: "DELAY".into(),
            power_template: "POWER".into(),
            index_1: vec![0.1, 0.2],
            index_2: vec![0.01, 0.02],
        }
    }

    fn full(values: [[f64; 2]; 2]) -> Table {
        let mut found = Table::new(&[0.1, 0.2], &[0.01, 0.02]);
        for (row, line) in values.iter().enumerate() {
            for (column, value) in line.iter().enumerate() {
                found.values[row][column] = Some(*value);
            }
        }
        found
    }

    fn cell(delay: Table) -> Cell {
        let timing = Timing {
            related: "A".into(),
            sense: Sense::Negative,
            cell_rise: delay.clone(),
            rise_transition: full([[1.0, 2.0], [3.0, 4.0]]),
            cell_fall: full([[1.0, 2.0], [3.0, 4.0]]),
            fall_transition: full([[1.0, 2.0], [3.0, 4.0]]),
        };
        let output = Pin {
            name: "Y".into(),
            output: true,
            function: Some("!A".into()),
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: None,
            max_capacitance: Some(0.3),
            timings: vec![timing],
            powers: vec![],
        };
        let input = Pin {
            name: "A".into(),
            output: false,
            function: None,
            rise_capacitance: Some(0.002),
            fall_capacitance: Some(0.003),
            max_transition: Some(2.5074),
            max_capacitance: None,
            timings: vec![],
            powers: vec![],
        };
        Cell { name: "inv".into(), area: 9.6768, leakage: vec![("A".into(), 100.0), ("!A".into(), 50.0)], pins: vec![output, input] }
    }

    #[test]
    fn tie_cell_leakage_has_no_condition() {
        let pin = Pin {
            name: "L_HI".into(),
            output: true,
            function: Some("1".into()),
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: None,
            max_capacitance: None,
            timings: vec![],
            powers: vec![],
        };
        let tie = Cell { name: "tie".into(), area: 7.2576, leakage: vec![(String::new(), 14.0)], pins: vec![pin] };
        let text = write(&header(), &[tie]).unwrap();
        assert!(text.contains("cell_leakage_power : 14;"), "{text}");
        assert!(text.contains("leakage_power () {\n      value : 14;\n      related_pg_pin : VDD;"), "{text}");
        assert!(!text.contains("when"), "{text}");
        assert!(text.contains("function : \"1\";"), "{text}");
    }

    #[test]
    fn values_out_of_order_are_written_as_measured() {
        let text = write(&header(), &[cell(full([[0.5, 0.2], [0.9, 0.1]]))]).unwrap();
        assert!(text.contains("\"0.5, 0.2\", \\\n"), "{text}");
        assert!(text.contains("\"0.9, 0.1\" \\\n"), "{text}");
        assert!(text.contains("cell_leakage_power : 75;"), "{text}");
        assert!(text.contains("capacitance : 0.0025;"), "{text}");
    }

    #[test]
    fn a_missing_point_stops_the_write() {
        let mut delay = full([[1.0, 2.0], [3.0, 4.0]]);
        delay.values[1][0] = None;
        let error = write(&header(), &[cell(delay)]).unwrap_err();
        assert!(error.contains("cell_rise has no value at index_1 1, index_2 0"), "{error}");
    }

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(0.0178818), "0.0178818");
        assert_eq!(number(125.956), "125.956");
        assert_eq!(number(9.6768), "9.6768");
        assert_eq!(number(2.5e-7), "2.5e-7");
        assert_eq!(number(-0.00123456789), "-0.00123457");
        assert_eq!(number(1.2), "1.2");
    }
}

/// A Liberty group as read back: kind, names, attributes in order, and the groups inside, with the line where the
/// group opens and the cell and pin that hold it.
#[derive(Clone, Debug, Default)]
pub struct Group {
    pub kind: String,
    pub names: Vec<String>,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
    pub line: usize,
    pub place: String,
}

/// An attribute's value, and each entry of it with the line where the entry starts.
#[derive(Clone, Debug, Default)]
pub struct Attribute {
    pub name: String,
    pub value: String,
    entries: Vec<(String, usize)>,
}

/// A reader's message with its line and, inside a cell, the cell and pin.
fn fault(line: usize, place: &str, message: impl std::fmt::Display) -> String {
    if place.is_empty() {
        format!("line {line}: {message}")
    } else {
        format!("line {line}: {place}: {message}")
    }
}

impl Group {
    pub fn get(&self, key: &str) -> Option<&str> {
        self.attributes.iter().find(|attribute| attribute.name == key).map(|attribute| attribute.value.as_str())
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn child(&self, kind: &str, name: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.kind == kind && group.names.first().map(String::as_str) == Some(name))
    }

    /// A message that names the line where the group opens, and its cell and pin.
    pub fn fault(&self, message: impl std::fmt::Display) -> String {
        fault(self.line, &self.place, message)
    }

    /// The numbers of a complex attribute such as values ("1, 2", "3, 4").
    pub fn numbers(&self, key: &str) -> std::result::Result<Vec<f64>, String> {
        let attribute = self
            .attributes
            .iter()
            .find(|attribute| attribute.name == key)
            .ok_or_else(|| self.fault(format!("{} {:?} has no {key}", self.kind, self.names)))?;
        let mut found = Vec::new();
        for (text, first) in &attribute.entries {
            let mut line = *first;
            for word in text.split(',') {
                let value = word.trim();
                let here = line + word[..word.len() - word.trim_start().len()].matches('\n').count();
                if value.is_empty() {
                    return Err(fault(here, &self.place, format!("{key} of {} {:?} has a missing value", self.kind, self.names)));
                }
                let number = value
                    .parse::<f64>()
                    .ok()
                    .filter(|number| number.is_finite())
                    .ok_or_else(|| fault(here, &self.place, format!("cannot read '{value}' in {key}")))?;
                found.push(number);
                line += word.matches('\n').count();
            }
        }
        Ok(found)
    }
}

/// Read a Liberty file into its top group.
pub fn read(text: &str) -> std::result::Result<Group, String> {
    let tokens = tokens(text)?;
    if tokens.is_empty() {
        return Err("the text holds no library group".into());
    }
    let mut at = 0;
    let top = group(&tokens, &mut at, "")?;
    if let Some(extra) = tokens.get(at) {
        return Err(fault(extra.line, "", "text after the library group"));
    }
    Ok(top)
}

/// A word, a punctuation mark or a quoted string with its quotes, and the line where it starts.
struct Token {
    text: String,
    line: usize,
}

/// The place after a backslash that ends its line, spaces allowed between them.
fn continued(chars: &[char], k: usize) -> Option<usize> {
    if chars.get(k) != Some(&'\\') {
        return None;
    }
    let mut next = k + 1;
    while chars.get(next).is_some_and(|c| *c == ' ' || *c == '\t' || *c == '\r') {
        next += 1;
    }
    (chars.get(next) == Some(&'\n')).then_some(next + 1)
}

fn tokens(text: &str) -> std::result::Result<Vec<Token>, String> {
    let mut found = Vec::new();
    let chars: Vec<char> = text.chars().collect();
    let mut line = 1;
    let mut k = 0;
    while k < chars.len() {
        let c = chars[k];
        let comment = c == '/' && chars.get(k + 1) == Some(&'*');
        if c == '\n' {
            line += 1;
            k += 1;
        } else if c.is_whitespace() {
            k += 1;
        } else if comment {
            let start = line;
            k += 2;
            loop {
                match (chars.get(k), chars.get(k + 1)) {
                    (Some('*'), Some('/')) => break,
                    (Some(one), _) => line += usize::from(*one == '\n'),
                    (None, _) => return Err(fault(start, "", "a comment is not closed")),
                }
                k += 1;
            }
            k += 2;
        } else if let Some(next) = continued(&chars, k) {
            line += 1;
            k = next;
        } else if "(){};:,".contains(c) {
            found.push(Token { text: c.to_string(), line });
            k += 1;
        } else if c == '"' {
            // a line break inside a string, continued or not, stays in the text so that entries keep their lines
            let start = line;
            let mut quoted = String::from('"');
            k += 1;
            loop {
                match chars.get(k) {
                    None => return Err(fault(start, "", "a string is not closed")),
                    Some('"') => break,
                    Some(_) if continued(&chars, k).is_some() => {
                        quoted.push('\n');
                        line += 1;
                        k = continued(&chars, k).expect("checked");
                        continue;
                    }
                    Some(one) => {
                        quoted.push(*one);
                        line += usize::from(*one == '\n');
                    }
                }
                k += 1;
            }
            quoted.push('"');
            k += 1;
            found.push(Token { text: quoted, line: start });
        } else {
            let start = k;
            while k < chars.len()
                && !chars[k].is_whitespace()
                && !"(){};:,\"".contains(chars[k])
                && continued(&chars, k).is_none()
                && !(chars[k] == '/' && chars.get(k + 1) == Some(&'*'))
            {
                k += 1;
            }
            found.push(Token { text: chars[start..k].iter().collect(), line });
        }
    }
    Ok(found)
}

fn punctuation(token: &str) -> bool {
    token.len() == 1 && "(){};:,".contains(token)
}

/// A string's text without its quotes, line breaks as spaces.
fn plain(text: &str) -> String {
    text.trim_matches('"').replace('\n', " ")
}

/// The entries of the list that opens at `open`, each with its line, and the place after its ')'.
fn entries(tokens: &[Token], open: usize, owner: &str, place: &str) -> std::result::Result<(Vec<(String, usize)>, usize), String> {
    let mut found = Vec::new();
    let mut wanted = true;
    let mut at = open + 1;
    let opened = tokens[open].line;
    loop {
        let (token, line) = tokens.get(at).map_or(("", opened), |token| (token.text.as_str(), token.line));
        match token {
            ")" if wanted && !found.is_empty() => return Err(fault(line, place, format!("{owner} has a missing value before ')'"))),
            ")" => return Ok((found, at + 1)),
            "," if wanted => return Err(fault(line, place, format!("{owner} has a missing value before ','"))),
            "," => wanted = true,
            _ if token.is_empty() || punctuation(token) => return Err(fault(opened, place, format!("the '(' after {owner} is not closed"))),
            _ if !wanted => return Err(fault(line, place, format!("{owner} has no ',' or ')' before {token}"))),
            _ => {
                found.push((token.trim_matches('"').to_string(), line));
                wanted = false;
            }
        }
        at += 1;
    }
}

/// The group that starts at `at`, inside the cell and pin named by `outer`.
fn group(tokens: &[Token], at: &mut usize, outer: &str) -> std::result::Result<Group, String> {
    let last = tokens.last().map_or(1, |token| token.line);
    let token = |k: usize, place: &str| tokens.get(k).ok_or_else(|| fault(last, place, "the file ends inside a group"));
    let head = token(*at, outer)?;
    let (kind, line) = (head.text.clone(), head.line);
    if token(*at + 1, outer)?.text != "(" {
        return Err(fault(line, outer, format!("'(' expected after {kind}")));
    }
    let (names, next) = entries(tokens, *at + 1, &kind, outer)?;
    let names: Vec<String> = names.iter().map(|(name, _)| plain(name)).collect();
    *at = next;
    let brace = token(*at, outer)?;
    if brace.text != "{" {
        return Err(fault(brace.line, outer, format!("'{{' expected after {kind} ({})", names.join(", "))));
    }
    *at += 1;
    let place = match (kind.as_str(), names.first()) {
        ("cell" | "pin", Some(name)) if outer.is_empty() => format!("{kind} {name}"),
        ("cell" | "pin", Some(name)) => format!("{outer}, {kind} {name}"),
        _ => outer.to_string(),
    };
    let mut found = Group { kind, names, line, place: place.clone(), ..Default::default() };
    loop {
        let head = token(*at, &place)?;
        let (name, line) = (head.text.clone(), head.line);
        if name == "}" {
            *at += 1;
            return Ok(found);
        }
        match token(*at + 1, &place)?.text.as_str() {
            // simple attribute, one value with an optional ';'
            ":" if !punctuation(&name) => {
                let value = token(*at + 2, &place)?;
                if punctuation(&value.text) {
                    return Err(fault(value.line, &place, format!("{name} has no value")));
                }
                let text = value.text.trim_matches('"').to_string();
                found.attributes.push(Attribute { name, value: plain(&text), entries: vec![(text, value.line)] });
                *at += 3;
                if token(*at, &place)?.text == ";" {
                    *at += 1;
                }
            }

            // group or complex attribute, the latter with an optional ';'
            "(" if !punctuation(&name) => {
                let (values, next) = entries(tokens, *at + 1, &name, &place)?;
                if token(next, &place)?.text == "{" {
                    found.groups.push(group(tokens, at, &place)?);
                } else {
                    if values.is_empty() {
                        return Err(fault(line, &place, format!("{name} has no value")));
                    }
                    let value = values.iter().map(|(text, _)| plain(text)).collect::<Vec<_>>().join(", ");
                    found.attributes.push(Attribute { name, value, entries: values });
                    *at = next;
                    if token(*at, &place)?.text == ";" {
                        *at += 1;
                    }
                }
            }
            other => return Err(fault(line, &place, format!("cannot read '{name} {other}'"))),
        }
    }
}

#[cfg(test)]
mod reading {
    use super::*;

    #[test]
    fn reads_back_what_it_writes() {
        let mut table = Table::new(&[0.1, 0.2], &[0.01, 0.02]);
        for (row, line) in [[1.0, 2.0], [3.0, 4.0]].iter().enumerate() {
            for (column, value) in line.iter().enumerate() {
                table.values[row][column] = Some(*value);
            }
        }
        let timing = Timing {
            related: "A".into(),
            sense: Sense::Negative,
            cell_rise: table.clone(),
            rise_transition: table.clone(),
            cell_fall: table.clone(),
            fall_transition: table,
        };
        let pin = Pin {
            name: "Y".into(),
            output: true,
            function: Some("!A".into()),
            rise_capacitance: None,
            fall_capacitance: None,
            max_transition: None,
            max_capacitance: None,
            timings: vec![timing],
            powers: vec![],
        };
        let header = Header {
            name: "lib".into(),
            comment: "c".into(),
            default_max_transition: 2.5,
            delay_template: "D".into(),
            power_template: "P".into(),
            ..super::tests::header()
        };
        let text = write(&header, &[Cell { name: "inv".into(), area: 1.0, leakage: vec![], pins: vec![pin] }]).unwrap();
        let top = read(&text).unwrap();
        let timing = top.child("cell", "inv").unwrap().child("pin", "Y").unwrap().children("timing").next().unwrap();
        assert_eq!(timing.get("related_pin"), Some("A"));
        assert_eq!(timing.children("cell_rise").next().unwrap().numbers("values").unwrap(), vec![1.0, 2.0, 3.0, 4.0]);
        assert!(read("library (x) { a : 1; ").is_err());
    }

    const LOOSE: &str = r#"library (loose) {
  capacitive_load_unit (1,pf)
  time_unit : "1ns";
  voltage_map (VSS, 0);
  lu_table_template (T) {
    variable_1 : input_net_transition;
    index_1 ("0.1, 0.2")
    index_2 ("0.01, 0.02");
    index_3 ("7")
  }
  voltage_map (VDD, 1.2)
  cell (inv) {
    area : 9.6768
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (T) {
          index_1 ("0.1, 0.2")
          index_2 ("0.01, 0.02")
          values ("1, 2", \
                  "3, 4")
        }
        cell_fall (T) {
          index_1 ("0.3, 0.4");
          index_2 ("0.03, 0.04");
          values ("5, 6", "7, 8");
        }
        timing_sense : negative_unate
      }
      function : "!A";
    }
  }
  nom_voltage : 1.2;
}
"#;

    fn attributes(group: &Group) -> Vec<(&str, &str)> {
        group.attributes.iter().map(|attribute| (attribute.name.as_str(), attribute.value.as_str())).collect()
    }

    #[test]
    fn attributes_with_and_without_semicolons() {
        let top = read(LOOSE).unwrap();
        assert_eq!(top.names, ["loose"]);
        assert_eq!(
            attributes(&top),
            [("capacitive_load_unit", "1, pf"), ("time_unit", "1ns"), ("voltage_map", "VSS, 0"), ("voltage_map", "VDD, 1.2"), ("nom_voltage", "1.2")]
        );
        let kinds: Vec<&str> = top.groups.iter().map(|group| group.kind.as_str()).collect();
        assert_eq!(kinds, ["lu_table_template", "cell"]);

        let template = top.child("lu_table_template", "T").unwrap();
        assert_eq!(attributes(template), [("variable_1", "input_net_transition"), ("index_1", "0.1, 0.2"), ("index_2", "0.01, 0.02"), ("index_3", "7")]);
        assert!(template.groups.is_empty());

        let cell = top.child("cell", "inv").unwrap();
        assert_eq!(attributes(cell), [("area", "9.6768")]);
        let pin = cell.child("pin", "Y").unwrap();
        assert_eq!(attributes(pin), [("function", "!A")]);
        let timings: Vec<&Group> = pin.children("timing").collect();
        assert_eq!(timings.len(), 1);
        assert!(timings[0].names.is_empty());
        assert_eq!(attributes(timings[0]), [("related_pin", "A"), ("timing_sense", "negative_unate")]);

        let rise = timings[0].child("cell_rise", "T").unwrap();
        assert_eq!(rise.numbers("index_1").unwrap(), [0.1, 0.2]);
        assert_eq!(rise.numbers("index_2").unwrap(), [0.01, 0.02]);
        assert_eq!(rise.numbers("values").unwrap(), [1.0, 2.0, 3.0, 4.0]);
        let fall = timings[0].child("cell_fall", "T").unwrap();
        assert_eq!(fall.numbers("index_1").unwrap(), [0.3, 0.4]);
        assert_eq!(fall.numbers("index_2").unwrap(), [0.03, 0.04]);
        assert_eq!(fall.numbers("values").unwrap(), [5.0, 6.0, 7.0, 8.0]);
    }

    #[test]
    fn garbled_complex_attributes_fail() {
        for (wrong, right, expected) in [
            ("index_1 (\"0.1, 0.2\")\n", "index_1 (\"0.1, 0.2\"\n", "index_1 has no ',' or ')' before index_2"),
            ("index_2 (\"0.01, 0.02\");", "index_2 (\"0.01, 0.02\";", "'(' after index_2 is not closed"),
            ("voltage_map (VDD, 1.2)", "voltage_map (VDD, 1.2", "voltage_map has no ',' or ')' before cell"),
            ("index_3 (\"7\")", "index_3 ()", "index_3 has no value"),
            ("index_3 (\"7\")", "index_3 (;", "'(' after index_3 is not closed"),
            ("voltage_map (VSS, 0);", "voltage_map (VSS, );", "voltage_map has a missing value before ')'"),
            ("voltage_map (VSS, 0);", "voltage_map (, 0);", "voltage_map has a missing value before ','"),
            ("voltage_map (VSS, 0);", "voltage_map (VSS 0);", "voltage_map has no ',' or ')' before 0"),
            ("time_unit : \"1ns\";", "time_unit : ;", "time_unit has no value"),
            ("area : 9.6768\n", "area : 9.6768 9.7\n", "cannot read '9.7 pin'"),
            ("cell (inv) {", "cell (inv {", "'(' after cell is not closed"),
        ] {
            assert!(LOOSE.contains(wrong), "{wrong}");
            let error = read(&LOOSE.replacen(wrong, right, 1)).unwrap_err();
            assert!(error.contains(expected), "{right}: {error}");
        }
        assert!(read("library (x) { index_1 (\"0.1").unwrap_err().contains("not closed"));
        assert!(read("library (x) { index_1 (0.1, 0.2").unwrap_err().contains("not closed"));
    }

    /// Line, from 1, where a piece of text first stands.
    fn line_of(text: &str, piece: &str) -> usize {
        text[..text.find(piece).expect(piece)].matches('\n').count() + 1
    }

    fn values_of(top: &Group, kind: &str) -> std::result::Result<Vec<f64>, String> {
        let timing = top.child("cell", "inv").unwrap().child("pin", "Y").unwrap().children("timing").next().unwrap();
        timing.child(kind, "T").unwrap().numbers("values")
    }

    #[test]
    fn a_garbled_value_in_a_cell_names_its_line_cell_and_pin() {
        let continued = "\"1, 2\", \\\n                  \"3, 4\"";
        assert!(LOOSE.contains(continued));
        for (wrong, right, kind, line, shown) in [
            ("\"5, 6\"", "\"5, x.6\"", "cell_fall", line_of(LOOSE, "\"5, 6\""), "x.6"),
            ("\"5, 6\"", "\"5, nan\"", "cell_fall", line_of(LOOSE, "\"5, 6\""), "nan"),
            ("\"3, 4\"", "\"3, x.4\"", "cell_rise", line_of(LOOSE, "\"3, 4\""), "x.4"),
            (continued, "\"1, 2, \\\n                  3, x.4\"", "cell_rise", line_of(LOOSE, "\"3, 4\""), "x.4"),
            (continued, "\"1, x.2\", \\\n                  \"3, 4\"", "cell_rise", line_of(LOOSE, "\"1, 2\""), "x.2"),
        ] {
            let top = read(&LOOSE.replacen(wrong, right, 1)).unwrap();
            let error = values_of(&top, kind).unwrap_err();
            assert_eq!(error, format!("line {line}: cell inv, pin Y: cannot read '{shown}' in values"), "{right}");
        }
        assert_eq!(line_of(LOOSE, "\"3, 4\""), line_of(LOOSE, "\"1, 2\"") + 1);
    }

    #[test]
    fn a_garbled_value_outside_a_cell_names_its_line() {
        let text = LOOSE.replacen("index_1 (\"0.1, 0.2\")", "index_1 (\"0.1, x.2\")", 1);
        let error = read(&text).unwrap().child("lu_table_template", "T").unwrap().numbers("index_1").unwrap_err();
        assert_eq!(error, format!("line {}: cannot read 'x.2' in index_1", line_of(LOOSE, "index_1")));
        let error = read(&text).unwrap().child("lu_table_template", "T").unwrap().numbers("index_4").unwrap_err();
        assert_eq!(error, format!("line {}: lu_table_template [\"T\"] has no index_4", line_of(LOOSE, "lu_table_template")));
    }

    #[test]
    fn comments_and_continued_lines_keep_the_count() {
        let text = format!("/* two\n   lines */\n{}", LOOSE.replacen("\"5, 6\"", "\"5, x.6\"", 1));
        let error = values_of(&read(&text).unwrap(), "cell_fall").unwrap_err();
        assert!(error.starts_with(&format!("line {}: cell inv, pin Y:", line_of(LOOSE, "\"5, 6\"") + 2)), "{error}");
    }

    #[test]
    fn syntax_errors_name_the_line_and_cell() {
        for (wrong, right, expected) in [
            ("area : 9.6768\n", "area : 9.6768 9.7\n", format!("line {}: cell inv: cannot read '9.7 pin'", line_of(LOOSE, "area"))),
            ("related_pin : \"A\";", "related_pin : ;", format!("line {}: cell inv, pin Y: related_pin has no value", line_of(LOOSE, "related_pin"))),
            ("voltage_map (VSS, 0);", "voltage_map (VSS, );", format!("line {}: voltage_map has a missing value before ')'", line_of(LOOSE, "voltage_map"))),
            ("pin (Y) {", "pin (Y {", format!("line {}: cell inv: the '(' after pin is not closed", line_of(LOOSE, "pin (Y)"))),
        ] {
            let error = read(&LOOSE.replacen(wrong, right, 1)).unwrap_err();
            assert_eq!(error, expected, "{right}");
        }
        assert_eq!(read("library (x) {\n  a : \"1;\n}\n").unwrap_err(), "line 2: a string is not closed");
        assert_eq!(read("library (x) {\n/* a\n}\n").unwrap_err(), "line 2: a comment is not closed");
        assert_eq!(read("library (x) {\n}\n\nextra\n").unwrap_err(), "line 4: text after the library group");
        assert_eq!(read("library (x) {\n  cell (a) {\n    area : 1;\n").unwrap_err(), "line 3: cell a: the file ends inside a group");
        assert!(read("  \n").is_err());
    }

    #[test]
    fn a_missing_number_fails() {
        for (wrong, right) in [("\"5, 6\"", "\"5, , 6\""), ("\"5, 6\"", "\"5 6\""), ("\"7, 8\"", "\"7, 8,\""), ("\"7, 8\"", "\"\"")] {
            let top = read(&LOOSE.replacen(wrong, right, 1)).unwrap();
            let fall = top.child("cell", "inv").unwrap().child("pin", "Y").unwrap().children("timing").next().unwrap().child("cell_fall", "T").unwrap();
            assert!(fall.numbers("values").is_err(), "{right}");
        }
    }
}
