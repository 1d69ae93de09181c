// Solutions written by the solver step

use std::path::{Path, PathBuf};

use serde_json::{Map, Value};

use crate::error::{read_text, Error, Result};

/// One solution of a model, with the file it came from for messages.
pub struct Solution {
    path: PathBuf,
    number: usize,
    values: Map<String, Value>,
}

impl Solution {
    pub fn int(&self, name: &str) -> Result<i64> {
        self.values
            .get(name)
            .and_then(Value::as_i64)
            .ok_or_else(|| Error::at(&self.path, format!("solution {} has no integer value for {name}", self.number)))
    }

    /// A Boolean, written by the solver step as 0 or 1.
    pub fn boolean(&self, name: &str) -> Result<bool> {
        match self.values.get(name) {
            Some(Value::Bool(value)) => Ok(*value),
            Some(value) if value.as_i64() == Some(0) => Ok(false),
            Some(value) if value.as_i64() == Some(1) => Ok(true),
            _ => Err(Error::at(&self.path, format!("solution {} has no boolean value for {name}", self.number))),
        }
    }
}

/// Every solution of a model that the solver step solved, to a proved optimum or to a solution that the model accepts.
pub fn read(path: &Path) -> Result<Vec<Solution>> {
    let text = read_text(path)?;
    let value: Value = serde_json::from_str(&text).map_err(|error| Error::at(path, format!("cannot parse: {error}")))?;
    let status = value.get("status").and_then(Value::as_str).unwrap_or("");
    if status != "optimal" && status != "found" {
        return Err(Error::at(path, format!("status is '{status}', neither 'optimal' nor 'found'")));
    }
    let list = value.get("solutions").and_then(Value::as_array).filter(|list| !list.is_empty()).ok_or_else(|| Error::at(path, "no solutions"))?;
    list.iter()
        .enumerate()
        .map(|(number, solution)| {
            let values = solution.as_object().cloned().ok_or_else(|| Error::at(path, format!("solution {number} is not a table")))?;
            Ok(Solution { path: path.to_path_buf(), number, values })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);

    fn written(text: &str) -> PathBuf {
        let number = COUNT.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let path = std::env::temp_dir().join(format!("opril-solution-{}-{number}.json", std::process::id()));
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn values_of_the_first_solution() {
        let found = read(&written(r#"{"status": "optimal", "solutions": [{"x": 3, "on": true}, {"x": 4, "on": false}]}"#)).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(found[0].int("x").unwrap(), 3);
        assert!(found[0].boolean("on").unwrap());
        assert!(!found[1].boolean("on").unwrap());
    }

    #[test]
    fn found_solution_with_integer_booleans() {
        let found = read(&written(r#"{"status": "found", "solutions": [{"x": 3, "on": 1, "off": 0}]}"#)).unwrap();
        assert_eq!(found.len(), 1);
        assert!(found[0].boolean("on").unwrap());
        assert!(!found[0].boolean("off").unwrap());
        assert_eq!(found[0].int("on").unwrap(), 1);
    }

    #[test]
    fn boolean_other_than_zero_or_one_fails() {
        let found = read(&written(r#"{"status": "optimal", "solutions": [{"two": 2, "minus": -1, "half": 0.5, "word": "1"}]}"#)).unwrap();
        for name in ["two", "minus", "half", "word"] {
            assert!(found[0].boolean(name).unwrap_err().to_string().contains(&format!("solution 0 has no boolean value for {name}")), "{name}");
        }
    }

    #[test]
    fn missing_or_mistyped_value_fails() {
        let found = read(&written(r#"{"status": "optimal", "solutions": [{"x": true}]}"#)).unwrap();
        assert!(found[0].int("x").unwrap_err().to_string().contains("solution 0 has no integer value for x"));
        assert!(found[0].boolean("y").is_err());
    }

    #[test]
    fn unsolved_empty_or_garbled_file_fails() {
        for text in [r#"{"status": "unsat", "solutions": [{"x": 1}]}"#, r#"{"status": "feasible", "solutions": [{"x": 1}]}"#, r#"{"status": "optimal", "solutions": []}"#, r#"{"status": "optimal", "solutions": [3]}"#, "{"] {
            assert!(read(&written(text)).is_err(), "{text}");
        }
        assert!(read(Path::new("/nonexistent/solution.json")).is_err());
    }
}
