//! One error type for the library. Every message is one line that names the argument or the file
//! at fault and says what is allowed.

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    /// A command-line or description argument is wrong: (argument, message).
    Arg(String, String),
    /// A geometric or design-rule condition that a generator could not meet.
    Layout(String),
    /// A file could not be read, parsed or written: (path, message).
    File(String, String),
    /// A simulation did not run or its output could not be parsed.
    Sim(String),
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Arg(a, m) => write!(f, "error: {}: {}", a, m),
            Error::Layout(m) => write!(f, "error: layout: {}", m),
            Error::File(p, m) => write!(f, "error: {}: {}", p, m),
            Error::Sim(m) => write!(f, "error: simulation: {}", m),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

/// Shorthand for an argument error.
pub fn arg(name: &str, msg: impl Into<String>) -> Error {
    Error::Arg(name.to_string(), msg.into())
}
