// Drawn cells

use crate::access::Access;
use crate::geom::{Nm, Rect};
use crate::tech::{self, Layer};
use crate::template::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub pin_use: PinUse,
}

/// LEF class of a row cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellClass {
    Core,
    TieHigh,
    WellTap,
    Spacer,
}

/// One drawn rectangle; metal carries the net it belongs to.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A row cell as drawn: its pins in .subckt order and its shapes.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub sites: i64,
    pub class: CellClass,
    pub pins: Vec<Pin>,
    pub shapes: Vec<Shape>,
    /// The access point that the router kept free on each signal pin.
    pub access: Vec<Access>,
}

impl Cell {
    /// A cell of `sites` sites with its boundary, thick oxide, wells, pSD and rails.
    pub fn frame(name: &str, sites: i64, class: CellClass) -> Cell {
        let mut cell = Cell { name: name.to_string(), sites, class, pins: Vec::new(), shapes: Vec::new(), access: Vec::new() };
        let width = cell.width();

        // boundary and thick oxide
        cell.add(tech::PRBOUNDARY, Rect::new(0, 0, width, ROW_HEIGHT));
        cell.add(tech::THICKGATEOX, Rect::new(0, 0, width, ROW_HEIGHT));

        // well and implant of the PMOS half
        cell.add(tech::NWELL, Rect::new(0, WELL_EDGE, width, ROW_HEIGHT + NWELL_OVERHANG));
        if class != CellClass::WellTap {
            cell.add(tech::PSD, Rect::new(0, WELL_EDGE, width, ROW_HEIGHT));
        }

        // rails
        let half = RAIL_WIDTH / 2;
        cell.add_metal("VSS", Rect::new(0, -half, width, half));
        cell.add_metal("VDD", Rect::new(0, ROW_HEIGHT - half, width, ROW_HEIGHT + half));
        cell
    }

    pub fn width(&self) -> Nm {
        self.sites * SITE_WIDTH
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: None });
    }

    pub fn add_metal(&mut self, net: &str, rect: Rect) {
        self.add_net(tech::METAL1, net, rect);
    }

    /// Adds a conductor shape on any layer, with the net it belongs to.
    pub fn add_net(&mut self, layer: Layer, net: &str, rect: Rect) {
        self.shapes.push(Shape { layer, rect, net: Some(net.to_string()) });
    }

    pub fn pin(&mut self, name: &str, direction: Direction, pin_use: PinUse) {
        self.pins.push(Pin { name: name.to_string(), direction, pin_use });
    }

    /// Declares the supply pins, VDD then VSS, which end every port list.
    pub fn supply_pins(&mut self) {
        self.pin("VDD", Direction::Inout, PinUse::Power);
        self.pin("VSS", Direction::Inout, PinUse::Ground);
    }

    /// Metal1 rectangles of one net.
    pub fn metal(&self, net: &str) -> Vec<Rect> {
        self.shapes
            .iter()
            .filter(|shape| shape.layer == tech::METAL1 && shape.net.as_deref() == Some(net))
            .map(|shape| shape.rect)
            .collect()
    }

    /// Shapes on one layer.
    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> {
        self.shapes.iter().filter(move |shape| shape.layer == layer)
    }

    /// Nets drawn in Metal1 that are no pin, in order of first appearance.
    pub fn inner_nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for shape in &self.shapes {
            if let Some(net) = &shape.net {
                if !self.pins.iter().any(|pin| &pin.name == net) && !nets.contains(net) {
                    nets.push(net.clone());
                }
            }
        }
        nets
    }

    /// Where a pin's label goes: the centre of its largest Metal1 rectangle.
    pub fn label_point(&self, net: &str) -> Option<(Nm, Nm)> {
        self.metal(net).into_iter().max_by_key(|rect| (rect.area(), -rect.x0, -rect.y0)).map(|rect| rect.centre())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn frame_has_rails_on_both_edges() {
        let cell = Cell::frame("X", 3, CellClass::Spacer);
        assert_eq!(cell.metal("VSS"), vec![Rect::new(0, -220, 1260, 220)]);
        assert_eq!(cell.metal("VDD"), vec![Rect::new(0, 4820, 1260, 5260)]);
    }
}
