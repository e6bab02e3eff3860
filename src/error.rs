//! Errors

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    /// Argument name and message
    Arg(String, String),
    /// Value a library function refuses
    Value(String),
    /// Layout a generator cannot draw
    Layout(String),
    /// File path and message
    File(String, String),
    Sim(String),
}

impl Error {
    /// Error blamed on an argument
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
