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
}
