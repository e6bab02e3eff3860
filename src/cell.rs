//! Cells

use crate::error::{Error, Result};
use crate::geom::{bbox, Point, Rect, Transform};
use crate::netlist::Subckt;
use crate::tech::Layer;

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// Labelled piece of a port
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
    pub usage: PinUse,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Analog,
    Signal,
    Power,
    Ground,
}

/// Text that is no port
#[derive(Debug, Clone, PartialEq)]
pub struct Note {
    pub layer: Layer,
    pub at: Point,
    pub text: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub notes: Vec<Note>,
    pub netlist: Subckt,
    /// Command shown in view headers
    pub generator: String,
    /// SPICE parameters that a bench reads, written beside the views
    pub design: Option<String>,
    /// LEF obstructions that no drawn shape covers
    pub blockages: Vec<Shape>,
}

impl Cell {
    pub fn new(name: &str, ports: &[&str], generator: &str) -> Cell {
        Cell { name: name.to_string(), shapes: vec![], pins: vec![], notes: vec![], netlist: Subckt::new(name, ports), generator: generator.to_string(), design: None, blockages: vec![] }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Pin shape of port `name`
    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect, usage: PinUse) -> Result<()> {
        if layer.pin.is_none() {
            return Err(Error::Layout(format!("{}: layer {} cannot carry a pin", self.name, layer.name)));
        }
        self.add(layer, rect);
        self.pins.push(Pin { name: name.to_string(), layer, rect, usage });
        Ok(())
    }

    /// Child shapes, pins and notes
    pub fn place(&mut self, child: &Cell, transform: &Transform, rename: impl Fn(&str) -> String) {
        for shape in &child.shapes {
            self.add(shape.layer, transform.apply_rect(&shape.rect));
        }
        for pin in &child.pins {
            self.pins.push(Pin { name: rename(&pin.name), layer: pin.layer, rect: transform.apply_rect(&pin.rect), usage: pin.usage });
        }
        for note in &child.notes {
            self.notes.push(Note { layer: note.layer, at: transform.apply(note.at), text: note.text.clone() });
        }
        for blockage in &child.blockages {
            self.blockages.push(Shape { layer: blockage.layer, rect: transform.apply_rect(&blockage.rect) });
        }
    }

    /// Bounding box, implants included
    pub fn bbox(&self) -> Option<Rect> {
        bbox(self.shapes.iter().map(|shape| &shape.rect))
    }

    /// Bounding box to the origin
    pub fn normalize(&mut self) {
        if let Some(bound) = self.bbox() {
            for shape in &mut self.shapes {
                shape.rect = shape.rect.shift(-bound.x0, -bound.y0);
            }
            for pin in &mut self.pins {
                pin.rect = pin.rect.shift(-bound.x0, -bound.y0);
            }
            for note in &mut self.notes {
                note.at = Point::new(note.at.x - bound.x0, note.at.y - bound.y0);
            }
            for blockage in &mut self.blockages {
                blockage.rect = blockage.rect.shift(-bound.x0, -bound.y0);
            }
        }
    }

    /// Ports, pins, netlist and shapes
    pub fn check(&self) -> Result<()> {
        self.netlist.check()?;
        for port in &self.netlist.ports {
            if !self.pins.iter().any(|pin| &pin.name == port) {
                return Err(Error::Layout(format!("{}: port {} has no pin", self.name, port)));
            }
        }
        for pin in &self.pins {
            if !self.netlist.ports.contains(&pin.name) {
                return Err(Error::Layout(format!("{}: pin {} is not a port", self.name, pin.name)));
            }
        }
        if self.shapes.is_empty() {
            return Err(Error::Layout(format!("{}: no shapes", self.name)));
        }
        Ok(())
    }

    pub fn area_um2(&self) -> f64 {
        self.bbox().map(|bound| bound.area() as f64 / 1e6).unwrap_or(0.0)
    }
}
