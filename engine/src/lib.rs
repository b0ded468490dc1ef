// Elstak layout engine

pub mod access;
pub mod cells;
pub mod extract;
pub mod gds;
pub mod geom;
pub mod layout;
pub mod lef;
pub mod route;
pub mod symbolic;
pub mod tech;
pub mod template;

use std::fmt;

/// The one error of the engine: a line that names what was wrong.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Error(String);

impl Error {
    pub fn new(message: impl Into<String>) -> Error {
        Error(message.into())
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}
