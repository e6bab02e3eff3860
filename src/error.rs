//! Errors

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    /// a command-line argument and what is wrong with it
    Arg(String, String),
    /// a value that a library function cannot take
    Value(String),
    /// a layout that a generator cannot draw
    Layout(String),
    /// a file and what is wrong with it
    File(String, String),
    Sim(String),
}

impl Error {
    /// Names the command-line argument that a value or layout error came from.
    pub fn at_arg(self, name: &str) -> Error {
        match self {
            Error::Value(message) | Error::Layout(message) => Error::Arg(name.to_string(), message),
            other => other,
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Arg(name, message) => write!(f, "error: {}: {}", name, message),
            Error::Value(message) => write!(f, "error: {}", message),
            Error::Layout(message) => write!(f, "error: layout: {}", message),
            Error::File(path, message) => write!(f, "error: {}: {}", path, message),
            Error::Sim(message) => write!(f, "error: simulation: {}", message),
        }
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub fn arg(name: &str, message: impl Into<String>) -> Error {
    Error::Arg(name.to_string(), message.into())
}
