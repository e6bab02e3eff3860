//! A cell: its shapes, its labelled pins and its netlist, built together so that the views
//! written from it cannot disagree.

use crate::error::{Error, Result};
use crate::geom::{bbox, Rect};
use crate::netlist::Subckt;
use crate::tech::Layer;

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port's pin: a rectangle on a conductor (drawn there too) and its label, in the top cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
    pub use_: PinUse,
}

/// What a port carries, for the LEF abstract.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Analog,
    Signal,
    Power,
    Ground,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub netlist: Subckt,
    /// What made the cell, for the headers of the written views (e.g. "prim isrc").
    pub generator: String,
}

impl Cell {
    pub fn new(name: &str, ports: &[&str], generator: &str) -> Cell {
        Cell { name: name.to_string(), shapes: vec![], pins: vec![], netlist: Subckt::new(name, ports), generator: generator.to_string() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// A pin of port `name` on `layer`: the rectangle is drawn on the layer and marked as the pin.
    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect, use_: PinUse) -> Result<()> {
        if layer.pin.is_none() {
            return Err(Error::Layout(format!("{}: layer {} cannot carry a pin", self.name, layer.name)));
        }
        self.add(layer, rect);
        self.pins.push(Pin { name: name.to_string(), layer, rect, use_ });
        Ok(())
    }

    /// The bounding box of every drawn layer, implants included (what signoff calls the area).
    pub fn bbox(&self) -> Option<Rect> {
        bbox(self.shapes.iter().map(|s| &s.rect))
    }

    /// Moves every shape so that the bounding box starts at the origin.
    pub fn normalize(&mut self) {
        if let Some(b) = self.bbox() {
            for s in &mut self.shapes {
                s.rect = s.rect.shift(-b.x0, -b.y0);
            }
            for p in &mut self.pins {
                p.rect = p.rect.shift(-b.x0, -b.y0);
            }
        }
    }

    /// The checks every cell passes before a view is written: each port has exactly one pin,
    /// no pin names a net that is not a port, and the netlist is whole.
    pub fn check(&self) -> Result<()> {
        self.netlist.check()?;
        for p in &self.netlist.ports {
            let n = self.pins.iter().filter(|x| &x.name == p).count();
            if n != 1 {
                return Err(Error::Layout(format!("{}: port {} has {} pins, one is needed", self.name, p, n)));
            }
        }
        for p in &self.pins {
            if !self.netlist.ports.contains(&p.name) {
                return Err(Error::Layout(format!("{}: pin {} is not a port", self.name, p.name)));
            }
        }
        if self.shapes.is_empty() {
            return Err(Error::Layout(format!("{}: no shapes", self.name)));
        }
        Ok(())
    }

    /// Area of the bounding box in um2.
    pub fn area_um2(&self) -> f64 {
        self.bbox().map(|b| b.area() as f64 / 1e6).unwrap_or(0.0)
    }
}
