//! The one error type of the Liberty layer.
use std::fmt;

/// A Liberty read, check or merge failure. `label` names the input (a file
/// path, or the library name when only the tree is at hand); `line` is the
/// 1-based line in that input when it is known.
#[derive(Clone, Debug, PartialEq)]
pub struct LibertyError {
    pub label: String,
    pub line: Option<usize>,
    pub message: String,
    /// The library-level attribute at fault, when there is one; lets a caller
    /// holding the text find the line (see `typed::parse_library`).
    pub attribute: Option<String>,
}

impl LibertyError {
    pub fn new(label: impl Into<String>, message: impl Into<String>) -> LibertyError {
        LibertyError {
            label: label.into(),
            line: None,
            message: message.into(),
            attribute: None,
        }
    }

    pub fn at_line(mut self, line: usize) -> LibertyError {
        self.line = Some(line);
        self
    }

    pub fn with_attribute(mut self, attribute: &str) -> LibertyError {
        self.attribute = Some(attribute.to_string());
        self
    }
}

impl fmt::Display for LibertyError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self.line {
            Some(line) => write!(f, "{}:{}: {}", self.label, line, self.message),
            None => write!(f, "{}: {}", self.label, self.message),
        }
    }
}

impl std::error::Error for LibertyError {}
