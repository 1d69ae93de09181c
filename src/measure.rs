// Waveform and log measurements

use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{read_text, Error, Result};

/// Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
#[derive(Clone, Debug)]
pub struct Wave {
    pub names: Vec<String>,
    pub columns: Vec<Vec<f64>>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Wave {
    pub fn read(path: &Path) -> Result<Wave> {
        Wave::parse(&read_text(path)?, path)
    }

    pub fn parse(text: &str, path: &Path) -> Result<Wave> {
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line)).filter(|(_, line)| !line.trim().is_empty());
        let (first, header) = lines.next().ok_or_else(|| Error::at(path, "the waveform file is empty"))?;
        let names: Vec<String> = header.split_whitespace().map(|name| name.to_ascii_lowercase()).collect();
        if names.first().map(String::as_str) != Some("time") || names.len() < 2 {
            return Err(Error::at(path, format!("line {first} is not a header of time and vectors: '{header}'")));
        }
        let mut columns = vec![Vec::new(); names.len()];
        for (number, line) in lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() != names.len() {
                return Err(Error::at(path, format!("line {number} has {} values, not {}", words.len(), names.len())));
            }
            for (column, word) in columns.iter_mut().zip(&words) {
                let value: f64 = word
                    .parse()
                    .ok()
                    .filter(|value: &f64| value.is_finite())
                    .ok_or_else(|| Error::at(path, format!("line {number}: cannot read '{word}'")))?;
                column.push(value);
            }
            if matches!(columns[0][..], [.., before, after] if after < before) {
                return Err(Error::at(path, format!("line {number}: time runs backwards")));
            }
        }
        if columns[0].len() < 2 {
            return Err(Error::at(path, "the waveform holds fewer than two rows"));
        }
        Ok(Wave { names, columns })
    }

    pub fn time(&self) -> &[f64] {
        &self.columns[0]
    }

    pub fn column(&self, name: &str, path: &Path) -> Result<&[f64]> {
        let wanted = name.to_ascii_lowercase();
        self.names
            .iter()
            .position(|one| *one == wanted)
            .map(|index| self.columns[index].as_slice())
            .ok_or_else(|| Error::at(path, format!("the waveform has no vector {name}")))
    }

    pub fn end(&self) -> f64 {
        *self.time().last().expect("two rows or more")
    }
}

/// First time at or after `after` at which the signal crosses `level` in the direction of `edge`.
pub fn crossing(time: &[f64], values: &[f64], level: f64, edge: Edge, after: f64) -> Option<f64> {
    for k in 1..time.len() {
        if time[k] < after {
            continue;
        }
        let (a, b) = (values[k - 1], values[k]);
        let crosses = match edge {
            Edge::Rise => a < level && b >= level,
            Edge::Fall => a > level && b <= level,
        };
        if crosses {
            let t = time[k - 1] + (level - a) * (time[k] - time[k - 1]) / (b - a);
            return Some(t.max(after));
        }
    }
    None
}

/// Area under a signal from one time to another, by trapezoids, with the ends interpolated.
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> f64 {
    let at = |t: f64| -> f64 {
        let k = time.partition_point(|one| *one < t).clamp(1, time.len() - 1);
        let (t0, t1) = (time[k - 1], time[k]);
        if t1 == t0 {
            return values[k];
        }
        values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)
    };
    let mut points = vec![(from, at(from))];
    points.extend(time.iter().zip(values).filter(|(t, _)| **t > from && **t < to).map(|(t, v)| (*t, *v)));
    points.push((to, at(to)));
    points.windows(2).map(|pair| (pair[1].0 - pair[0].0) * (pair[1].1 + pair[0].1) / 2.0).sum()
}

/// A transition's delay from an input crossing and its slew between two output levels.
pub struct Transition {
    pub delay: f64,
    pub slew: f64,
}

/// Measure the output edge that follows an input edge at `start`.
#[allow(clippy::too_many_arguments)]
pub fn transition(
    wave: &Wave,
    path: &Path,
    input: &str,
    output: &str,
    input_edge: Edge,
    output_edge: Edge,
    start: f64,
    levels: (f64, f64, f64, f64),
) -> Result<Transition> {
    let (input_middle, lower, middle, upper) = levels;
    let time = wave.time();
    let driven = wave.column(input, path)?;
    let out = wave.column(output, path)?;
    let what = |name: &str, edge: Edge| format!("{name} never crosses its threshold {edge:?} after {start:e} s, before the waveform ends at {:e} s", wave.end());
    let cause = crossing(time, driven, input_middle, input_edge, start).ok_or_else(|| Error::at(path, what(input, input_edge)))?;
    let effect = crossing(time, out, middle, output_edge, start).ok_or_else(|| Error::at(path, what(output, output_edge)))?;
    let (first, second) = match output_edge {
        Edge::Rise => (lower, upper),
        Edge::Fall => (upper, lower),
    };
    let early = crossing(time, out, first, output_edge, start).ok_or_else(|| Error::at(path, what(output, output_edge)))?;
    let late = crossing(time, out, second, output_edge, start).ok_or_else(|| Error::at(path, what(output, output_edge)))?;
    Ok(Transition { delay: effect - cause, slew: late - early })
}

/// Values that ngspice printed as "name = value", for each name asked for; a name that it did not print fails.
pub fn printed(text: &str, names: &[String], path: &Path) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim().to_ascii_lowercase();
        if let Some(wanted) = names.iter().find(|one| one.to_ascii_lowercase() == name) {
            let number: f64 = value
                .split_whitespace()
                .next()
                .and_then(|word| word.parse().ok())
                .filter(|value: &f64| value.is_finite())
                .ok_or_else(|| Error::at(path, format!("line {}: cannot read the value of {wanted} in '{}'", index + 1, line.trim())))?;
            found.insert(wanted.clone(), number);
        }
    }
    if let Some(missing) = names.iter().find(|name| !found.contains_key(*name)) {
        return Err(Error::at(path, format!("ngspice did not print {missing}")));
    }
    Ok(found)
}

fn voids(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    lower.contains("error") && !lower.contains("reltol")
        || lower.contains("aborted")
        || lower.contains("timestep too small")
        || lower.contains("singular matrix")
        || lower.contains("no such command")
        || lower.contains("could not find")
}

fn shown(line: &str) -> String {
    line.trim().chars().take(160).collect()
}

/// Lines of an ngspice log that void its results, and whether it reached its end.
pub fn log_faults(text: &str, marker: &str) -> Vec<String> {
    let mut faults: Vec<String> = text.lines().filter(|line| voids(line)).map(shown).collect();
    if !text.contains(marker) {
        faults.push(format!("the log stops before '{marker}'"));
    }
    faults
}

/// The first line of an ngspice log that voids its results.
pub fn first_fault(text: &str) -> Option<String> {
    text.lines().find(|line| voids(line)).map(shown)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp() -> (Vec<f64>, Vec<f64>) {
        let time: Vec<f64> = (0..=10).map(|k| k as f64 * 1e-12).collect();
        let values: Vec<f64> = (0..=10).map(|k| k as f64 / 10.0).collect();
        (time, values)
    }

    #[test]
    fn crossing_at_the_last_sample_is_found() {
        let (time, values) = ramp();
        let found = crossing(&time, &values, 1.0, Edge::Rise, 0.0).unwrap();
        assert!((found - 10e-12).abs() < 1e-18, "{found}");
    }

    #[test]
    fn crossing_just_past_the_end_is_not_found() {
        let (time, values) = ramp();
        assert_eq!(crossing(&time, &values, 1.0 + 1e-9, Edge::Rise, 0.0), None);
    }

    #[test]
    fn edges_in_both_orders() {
        let time: Vec<f64> = (0..=40).map(|k| k as f64).collect();
        let up_down: Vec<f64> = time.iter().map(|t| if *t < 10.0 { 0.0 } else if *t < 20.0 { (t - 10.0) / 10.0 } else if *t < 30.0 { 1.0 - (t - 20.0) / 10.0 } else { 0.0 }).collect();
        let down_up: Vec<f64> = up_down.iter().map(|v| 1.0 - v).collect();
        assert_eq!(crossing(&time, &up_down, 0.5, Edge::Rise, 0.0), Some(15.0));
        assert_eq!(crossing(&time, &up_down, 0.5, Edge::Fall, 0.0), Some(25.0));
        assert_eq!(crossing(&time, &down_up, 0.5, Edge::Fall, 0.0), Some(15.0));
        assert_eq!(crossing(&time, &down_up, 0.5, Edge::Rise, 0.0), Some(25.0));
        assert_eq!(crossing(&time, &up_down, 0.5, Edge::Rise, 16.0), None);
    }

    #[test]
    fn integral_of_a_ramp() {
        let (time, values) = ramp();
        let area = integral(&time, &values, 0.0, 10e-12);
        assert!((area - 5e-12).abs() < 1e-20, "{area}");
        let part = integral(&time, &values, 2.5e-12, 7.5e-12);
        assert!((part - 2.5e-12).abs() < 1e-20, "{part}");
    }

    #[test]
    fn missing_print_fails() {
        let text = "p0 = 1.5e-10\n";
        let names = vec!["p0".to_string(), "p1".to_string()];
        let error = printed(text, &names, Path::new("leak.log")).unwrap_err();
        assert!(error.to_string().contains("did not print p1"), "{error}");
    }

    #[test]
    fn garbled_print_fails() {
        let names = vec!["p0".to_string()];
        assert!(printed("p0 = nan\n", &names, Path::new("leak.log")).is_err());
        assert!(printed("p0 = 1.2e-1x0\n", &names, Path::new("leak.log")).is_err());
    }

    #[test]
    fn garbled_and_truncated_waves_fail() {
        let path = Path::new("wave.txt");
        let good = "time v(a)\n0 0\n1e-12 0.5\n";
        assert!(Wave::parse(good, path).is_ok());
        assert!(Wave::parse("", path).is_err());
        assert!(Wave::parse("time v(a)\n0 0\n1e-12\n", path).is_err());
        assert!(Wave::parse("time v(a)\n0 0\n1e-12 zz\n", path).is_err());
        assert!(Wave::parse("time v(a)\n0 0\n", path).is_err());
        assert!(Wave::parse("v(a) time\n0 0\n1 1\n", path).is_err());
    }

    #[test]
    fn wave_faults_name_the_line_of_the_file() {
        let path = Path::new("wave.txt");
        for (text, expected) in [
            ("time v(a)\n0 0\n1e-12 zz\n", "wave.txt: line 3: cannot read 'zz'"),
            ("time v(a)\n\n0 0\n1e-12 0.5\n2e-12\n", "wave.txt: line 5 has 1 values, not 2"),
            ("time v(a)\n0 0\n2e-12 0.5\n1e-12 1\n", "wave.txt: line 4: time runs backwards"),
            ("\nv(a) time\n0 0\n", "wave.txt: line 2 is not a header of time and vectors: 'v(a) time'"),
        ] {
            assert_eq!(Wave::parse(text, path).unwrap_err().to_string(), expected, "{text}");
        }
    }

    #[test]
    fn a_garbled_print_names_its_line() {
        let names = vec!["leak0".to_string()];
        let error = printed("Doing analysis\n\nleak0 = 1.2e-1x0\n", &names, Path::new("leak.log")).unwrap_err();
        assert_eq!(error.to_string(), "leak.log: line 3: cannot read the value of leak0 in 'leak0 = 1.2e-1x0'");
    }

    #[test]
    fn the_first_fault_of_a_failed_run() {
        let log = "\nNote: Compatibility modes selected: hs\n\nWarning: m=xx on .subckt line will override multiplier m hierarchy!\n\n\n\
                   Error: Mismatch of .subckt ... .ends statements!\n    in file deck.sp\n\nERROR: fatal error in ngspice, exit(1)\n";
        assert_eq!(first_fault(log).as_deref(), Some("Error: Mismatch of .subckt ... .ends statements!"));
        assert_eq!(first_fault("Note: Compatibility modes selected: hs\n"), None);
    }

    #[test]
    fn aborted_or_cut_logs_have_faults() {
        assert!(log_faults("tran simulation(s) aborted\nopril: done\n", "opril: done").len() == 1);
        assert!(log_faults("Doing analysis\n", "opril: done").len() == 1);
        assert!(log_faults("Doing analysis\nopril: done\n", "opril: done").is_empty());
    }
}
