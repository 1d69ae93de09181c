// Schematic reader

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::error::{read_text, Error, Result};

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Polarity {
    N,
    P,
}

#[derive(Clone, Debug)]
pub struct Device {
    pub name: String,
    pub polarity: Polarity,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    /// Total width in nm, over all fingers.
    pub width: i64,
    pub length: i64,
    /// Finger count written in the schematic (ng), if any.
    pub fingers: Option<i64>,
    /// Line of the device in the schematic, and its w and l as written there.
    pub line: usize,
    pub width_text: String,
    pub length_text: String,
}

#[derive(Clone, Debug)]
pub struct Schematic {
    pub path: PathBuf,
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

pub const NMOS: &str = "sg13_lv_nmos";
pub const PMOS: &str = "sg13_lv_pmos";

/// A SPICE number with its scale suffix, in metres or plain units.
pub fn number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(split);
    let value: f64 = digits.parse().ok()?;
    let scale = match suffix {
        "" => 1.0,
        s if s.starts_with("meg") => 1e6,
        s if s.starts_with('t') => 1e12,
        s if s.starts_with('g') => 1e9,
        s if s.starts_with('k') => 1e3,
        s if s.starts_with("mil") => 25.4e-6,
        s if s.starts_with('m') => 1e-3,
        s if s.starts_with('u') => 1e-6,
        s if s.starts_with('n') => 1e-9,
        s if s.starts_with('p') => 1e-12,
        s if s.starts_with('f') => 1e-15,
        _ => return None,
    };
    Some(value * scale)
}

fn length_nm(text: &str) -> Option<i64> {
    let metres = number(text)?;
    let nm = metres * 1e9;
    if nm <= 0.0 || (nm - nm.round()).abs() > 1e-3 {
        return None;
    }
    Some(nm.round() as i64)
}

/// Logical lines: comments dropped, continuations joined, with the number of each line's first physical line.
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.split('$').next().unwrap_or("").trim_end();
        let trimmed = line.trim_start();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        lines.push((index + 1, trimmed.to_string()));
    }
    lines
}

pub fn read(path: &Path) -> Result<Schematic> {
    parse(&read_text(path)?, path)
}

pub fn parse(text: &str, path: &Path) -> Result<Schematic> {
    let mut found: Option<Schematic> = None;
    let mut open = false;
    let mut header = 0;
    for (number, line) in logical_lines(text) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        let here = |message: String| Error::at(path, format!("line {number}: {message}"));
        if first == ".subckt" {
            if found.is_some() {
                return Err(here("a second .subckt; a schematic holds one cell".into()));
            }
            if words.len() < 2 {
                return Err(here(".subckt without a name".into()));
            }
            let ports = words[2..].iter().take_while(|word| !word.contains('=')).map(|word| word.to_string()).collect();
            found = Some(Schematic { path: path.to_path_buf(), name: words[1].to_string(), ports, devices: Vec::new() });
            open = true;
            header = number;
        } else if first == ".ends" {
            if !open {
                return Err(here(".ends without .subckt".into()));
            }
            open = false;
        } else if first.starts_with('.') {
            return Err(here(format!("the card {} is not read here; a schematic holds one .subckt of transistors", words[0])));
        } else if first.starts_with('x') || first.starts_with('m') {
            let cell = match (&mut found, open) {
                (Some(cell), true) => cell,
                _ => return Err(here(format!("{} lies outside .subckt", words[0]))),
            };
            cell.devices.push(device(&words, number, &here)?);
        } else {
            return Err(here(format!("{} is no transistor; only {NMOS} and {PMOS} are drawn", words[0])));
        }
    }
    let cell = found.ok_or_else(|| Error::at(path, "no .subckt"))?;
    if open {
        return Err(Error::at(path, format!("the .subckt {} has no .ends", cell.name)));
    }
    let mut names: Vec<&str> = cell.devices.iter().map(|one| one.name.as_str()).collect();
    names.sort();
    if let Some(pair) = names.windows(2).find(|pair| pair[0].eq_ignore_ascii_case(pair[1])) {
        return Err(Error::at(path, format!("the device {} is named twice", pair[0])));
    }
    check_nets(&cell, header)?;
    Ok(cell)
}

const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

/// Refuse a signal net that nothing drives or that ends at one terminal. A port counts as a terminal that drives
/// its net, and a drain or source as one that can; a gate only loads it.
fn check_nets(cell: &Schematic, header: usize) -> Result<()> {
    struct Net {
        terminals: usize,
        driven: bool,
        line: usize,
    }
    let mut nets: BTreeMap<&str, Net> = BTreeMap::new();
    let ports = cell.ports.iter().map(|port| (port.as_str(), true, header));
    let devices = cell.devices.iter().flat_map(|device| {
        [(device.drain.as_str(), true, device.line), (device.gate.as_str(), false, device.line), (device.source.as_str(), true, device.line)]
    });
    for (name, driven, line) in ports.chain(devices).filter(|(name, _, _)| !SUPPLIES.contains(name)) {
        let net = nets.entry(name).or_insert(Net { terminals: 0, driven: false, line });
        net.terminals += 1;
        net.driven |= driven;
    }
    let here = |line: usize, message: String| Err(Error::at(&cell.path, format!("line {line}: {message}")));
    for (name, net) in &nets {
        if !net.driven {
            return here(net.line, format!("the net {name} reaches only gates, so nothing drives it"));
        }
        if net.terminals == 1 {
            return here(net.line, format!("the net {name} has a single terminal"));
        }
    }
    Ok(())
}

fn device(words: &[&str], line: usize, here: &dyn Fn(String) -> Error) -> Result<Device> {
    let name = words[0];
    let nets: Vec<&str> = words[1..].iter().copied().take_while(|word| !word.contains('=')).collect();
    if nets.len() != 5 {
        return Err(here(format!("{name} needs four nets and a model, and has {} words before its sizes", nets.len())));
    }
    let model = nets[4].to_ascii_lowercase();
    let polarity = match model.as_str() {
        NMOS => Polarity::N,
        PMOS => Polarity::P,
        _ => return Err(here(format!("{name} has the unknown device model {}; only {NMOS} and {PMOS} are drawn", nets[4]))),
    };
    let mut width = None;
    let mut length = None;
    let mut fingers = None;
    let mut width_text = String::new();
    let mut length_text = String::new();
    for word in &words[1 + nets.len()..] {
        let (key, value) = word
            .split_once('=')
            .ok_or_else(|| here(format!("{name}: '{word}' is not key=value")))?;
        match key.to_ascii_lowercase().as_str() {
            "w" => {
                width = Some(length_nm(value).ok_or_else(|| here(format!("{name}: cannot read w={value}")))?);
                width_text = value.to_string();
            }
            "l" => {
                length = Some(length_nm(value).ok_or_else(|| here(format!("{name}: cannot read l={value}")))?);
                length_text = value.to_string();
            }
            "ng" => {
                let count = number(value).filter(|count| *count >= 1.0 && count.fract() == 0.0);
                fingers = Some(count.ok_or_else(|| here(format!("{name}: cannot read ng={value}")))? as i64);
            }
            "m" => {
                if number(value) != Some(1.0) {
                    return Err(here(format!("{name}: m={value}; write the fingers as ng")));
                }
            }
            "ad" | "as" | "pd" | "ps" => {}
            other => return Err(here(format!("{name}: unknown size {other}"))),
        }
    }
    Ok(Device {
        name: name.to_string(),
        polarity,
        drain: nets[0].to_string(),
        gate: nets[1].to_string(),
        source: nets[2].to_string(),
        body: nets[3].to_string(),
        width: width.ok_or_else(|| here(format!("{name} has no w")))?,
        length: length.ok_or_else(|| here(format!("{name} has no l")))?,
        fingers,
        line,
        width_text,
        length_text,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn parsed(text: &str) -> Result<Schematic> {
        parse(text, Path::new("cell.spice"))
    }

    #[test]
    fn reads_an_inverter() {
        let cell = parsed(
            "* inverter\n.subckt inv A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=1.48u\n+ l=0.13u ng=2\nXP Y A VDD VDD sg13_lv_pmos w=2.24u l=130n ng=2\n.ends inv\n",
        )
        .unwrap();
        assert_eq!(cell.ports, ["A", "Y", "VDD", "VSS"]);
        assert_eq!(cell.devices[0].width, 1480);
        assert_eq!(cell.devices[0].length, 130);
        assert_eq!(cell.devices[1].fingers, Some(2));
        assert_eq!(cell.devices[1].polarity, Polarity::P);
        assert_eq!((cell.devices[0].line, cell.devices[1].line), (3, 5));
        assert_eq!((cell.devices[0].width_text.as_str(), cell.devices[1].length_text.as_str()), ("1.48u", "130n"));
    }

    #[test]
    fn unknown_model_names_the_file_and_line() {
        let error = parsed(".subckt c A Y VDD VSS\nXN Y A VSS VSS nfet w=1u l=0.13u\n.ends\n").unwrap_err();
        let text = error.to_string();
        assert!(text.starts_with("cell.spice: line 2:"), "{text}");
        assert!(text.contains("unknown device model nfet"), "{text}");
    }

    #[test]
    fn missing_ends_fails() {
        let error = parsed(".subckt c A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n").unwrap_err();
        assert!(error.to_string().contains("has no .ends"), "{error}");
    }

    #[test]
    fn undriven_gate_net_names_its_line() {
        let error = parsed(".subckt c A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nXP Y hang VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
            .unwrap_err()
            .to_string();
        assert_eq!(error, "cell.spice: line 3: the net hang reaches only gates, so nothing drives it");
    }

    #[test]
    fn net_of_one_terminal_is_refused() {
        let dangling = ".subckt c A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nXP Y A n1 VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n";
        assert_eq!(parsed(dangling).unwrap_err().to_string(), "cell.spice: line 3: the net n1 has a single terminal");
        let unused_port = ".subckt c A B Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nXP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n";
        assert_eq!(parsed(unused_port).unwrap_err().to_string(), "cell.spice: line 1: the net B has a single terminal");
    }

    #[test]
    fn nets_of_two_terminals_pass() {
        let cell = parsed(".subckt c A Y VDD VSS\nXN n1 A VSS VSS sg13_lv_nmos w=1u l=0.13u\nXM Y n1 VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n");
        assert!(cell.is_ok(), "{:?}", cell.err());
    }

    #[test]
    fn numbers_take_their_suffix() {
        assert_eq!(number("1.48u"), Some(1.48e-6));
        assert_eq!(number("130n"), Some(130e-9));
        assert_eq!(number("2meg"), Some(2e6));
        assert_eq!(number("x"), None);
    }
}
