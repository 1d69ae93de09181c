// Error type

use std::fmt;
use std::path::{Path, PathBuf};

#[derive(Debug)]
pub struct Error {
    pub file: Option<PathBuf>,
    pub message: String,
}

pub type Result<T> = std::result::Result<T, Error>;

impl Error {
    pub fn new(message: impl Into<String>) -> Self {
        Error { file: None, message: message.into() }
    }

    pub fn at(file: &Path, message: impl Into<String>) -> Self {
        Error { file: Some(file.to_path_buf()), message: message.into() }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match &self.file {
            Some(file) => write!(f, "{}: {}", file.display(), self.message),
            None => write!(f, "{}", self.message),
        }
    }
}

impl std::error::Error for Error {}

pub fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|error| Error::at(path, format!("cannot read: {error}")))
}

/// A TOML file read into its type; a fault names the line and column where the parser stopped.
pub fn read_toml<T: serde::de::DeserializeOwned>(path: &Path) -> Result<T> {
    let text = read_text(path)?;
    toml::from_str(&text).map_err(|error| {
        let message = error.message().trim().replace('\n', ", ");
        match error.span() {
            Some(span) => {
                let (line, column) = line_column(&text, span.start);
                Error::at(path, format!("line {line}, column {column}: cannot parse: {message}"))
            }
            None => Error::at(path, format!("cannot parse: {message}")),
        }
    })
}

/// Line and column, both from 1, of a byte offset into a text; the column counts characters.
pub fn line_column(text: &str, offset: usize) -> (usize, usize) {
    let before = text.get(..offset).unwrap_or(text);
    let start = before.rfind('\n').map_or(0, |at| at + 1);
    (before.matches('\n').count() + 1, before[start..].chars().count() + 1)
}

/// Last line of every model file, a comment in protobuf text format; the solver step refuses a model without it.
pub const MODEL_END: &str = "# end of opril model";

/// Write a file whole or not at all: the text goes to a temporary name beside it, which is then renamed.
pub fn write_whole(path: &Path, write: impl FnOnce(&Path) -> Result<()>) -> Result<()> {
    let folder = match path.parent() {
        Some(folder) if !folder.as_os_str().is_empty() => folder,
        _ => Path::new("."),
    };
    std::fs::create_dir_all(folder).map_err(|error| Error::at(folder, format!("cannot create: {error}")))?;
    let name = path.file_name().ok_or_else(|| Error::at(path, "cannot write: no file name"))?;
    let temporary = folder.join(format!(".{}.{}.partial", name.to_string_lossy(), std::process::id()));
    let written = write(&temporary).and_then(|()| {
        std::fs::rename(&temporary, path).map_err(|error| Error::at(path, format!("cannot write: {error}")))
    });
    if written.is_err() {
        let _ = std::fs::remove_file(&temporary);
    }
    written
}

pub fn write_text(path: &Path, text: &str) -> Result<()> {
    write_whole(path, |temporary| std::fs::write(temporary, text).map_err(|error| Error::at(path, format!("cannot write: {error}"))))
}

/// Write a model for the solver step, closed by its end marker.
pub fn write_model(path: &Path, text: &str) -> Result<()> {
    let mut whole = text.to_string();
    if !whole.ends_with('\n') {
        whole.push('\n');
    }
    whole.push_str(MODEL_END);
    whole.push('\n');
    write_text(path, &whole)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("opril-error-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn failed_write_leaves_the_old_file() {
        let folder = scratch("failed");
        let path = folder.join("model.pbtxt");
        std::fs::write(&path, "old\n").unwrap();
        let result = write_whole(&path, |temporary| {
            std::fs::write(temporary, "half of a new").unwrap();
            Err(Error::new("stopped"))
        });
        assert!(result.is_err());
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "old\n");
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1, "a temporary file was left");
    }

    #[test]
    fn model_ends_with_its_marker() {
        let folder = scratch("marker");
        let path = folder.join("stage.pbtxt");
        write_model(&path, "name: \"stage\"").unwrap();
        assert_eq!(std::fs::read_to_string(&path).unwrap(), "name: \"stage\"\n# end of opril model\n");
        assert_eq!(std::fs::read_dir(&folder).unwrap().count(), 1);
    }

    /// The line and column that the toml crate prints in its own report of the fault.
    fn reported(text: &str) -> (usize, usize, usize) {
        let error = toml::from_str::<toml::Table>(text).unwrap_err();
        let shown = error.to_string();
        let place = shown.lines().next().unwrap().trim_start_matches("TOML parse error at line ");
        let (line, column) = place.split_once(", column ").unwrap();
        (error.span().unwrap().start, line.parse().unwrap(), column.parse().unwrap())
    }

    #[test]
    fn line_and_column_agree_with_the_parser() {
        for text in ["a = 1\nb = 2 c\n", "oops oops\n", "a = \"\u{e9}\u{e9}\" x\n", "a = 1\r\n\r\n[t]\r\nb = = 2\r\n", "a = \n"] {
            let (offset, line, column) = reported(text);
            println!("{text:?}: offset {offset}, line {line}, column {column}");
            assert_eq!(line_column(text, offset), (line, column), "{text:?}");
        }
    }

    #[test]
    fn syntax_error_names_line_and_column() {
        let folder = std::env::temp_dir().join(format!("opril-error-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("broken.toml");
        std::fs::write(&path, "a = 1\n\n[t]\nb = \"x\" c = 2\n").unwrap();
        let error = read_toml::<toml::Table>(&path).unwrap_err();
        println!("{error}");
        assert_eq!(error.message, "line 4, column 9: cannot parse: expected newline, `#`");
        std::fs::write(&path, "a = 1\n").unwrap();
        assert!(read_toml::<toml::Table>(&path).is_ok());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
