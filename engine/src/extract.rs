// Nets of drawn metal

use std::collections::BTreeMap;

use crate::geom::Rect;
use crate::layout::Cell;
use crate::tech::{Layer, METAL1, METAL2, VIA1};
use crate::Error;

/// The shapes each net must join, as drawn before routing: net name to Metal1, Via1 and
/// Metal2 rectangles.
pub type Terminals = BTreeMap<String, Vec<(Layer, Rect)>>;

fn conductor(layer: Layer) -> bool {
    layer == METAL1 || layer == VIA1 || layer == METAL2
}

/// Every conductor shape that carries a net, grouped by that net.
pub fn terminals(cell: &Cell) -> Terminals {
    let mut nets = Terminals::new();
    for shape in cell.shapes.iter().filter(|shape| conductor(shape.layer)) {
        if let Some(net) = &shape.net {
            nets.entry(net.clone()).or_default().push((shape.layer, shape.rect));
        }
    }
    nets
}

fn find(parent: &mut [usize], mut item: usize) -> usize {
    while parent[item] != item {
        parent[item] = parent[parent[item]];
        item = parent[item];
    }
    item
}

/// Joins the conductor shapes of a cell into nets from their geometry alone, ignoring the
/// net each shape was drawn for. Shapes on one layer join where they share area or an edge,
/// and a Via1 joins the Metal1 and Metal2 shapes that it overlaps. Returns, for each shape
/// of `cell.shapes`, the index of its net, or None for a shape that conducts nothing here.
pub fn nets(cell: &Cell) -> Vec<Option<usize>> {
    let shapes = &cell.shapes;
    let mut parent: Vec<usize> = (0..shapes.len()).collect();
    for a in 0..shapes.len() {
        if !conductor(shapes[a].layer) {
            continue;
        }
        for b in a + 1..shapes.len() {
            let (first, second) = (&shapes[a], &shapes[b]);
            if !conductor(second.layer) {
                continue;
            }
            let joined = if first.layer == second.layer {
                first.rect.joins(&second.rect)
            } else {
                (first.layer == VIA1 || second.layer == VIA1) && first.rect.overlaps(&second.rect)
            };
            if joined {
                let (root_a, root_b) = (find(&mut parent, a), find(&mut parent, b));
                parent[root_b] = root_a;
            }
        }
    }

    let mut numbers: BTreeMap<usize, usize> = BTreeMap::new();
    (0..shapes.len())
        .map(|index| {
            if !conductor(shapes[index].layer) {
                return None;
            }
            let root = find(&mut parent, index);
            let next = numbers.len();
            Some(*numbers.entry(root).or_insert(next))
        })
        .collect()
}

/// Compares the nets of the drawn metal with the nets asked for. Every net's terminals
/// must lie in one extracted net (else it is open), no extracted net may hold terminals of
/// two nets (a short), and no extracted net may be without terminals (floating metal).
pub fn compare(cell: &Cell, wanted: &Terminals) -> Result<(), Error> {
    let found = nets(cell);
    let net_of = |layer: Layer, rect: &Rect| -> Result<usize, Error> {
        cell.shapes
            .iter()
            .position(|shape| shape.layer == layer && shape.rect == *rect)
            .and_then(|index| found[index])
            .ok_or_else(|| Error::new(format!("{}: terminal {:?} on {} is not drawn", cell.name, rect, layer.name)))
    };

    let mut owner: BTreeMap<usize, &str> = BTreeMap::new();
    let mut faults = Vec::new();
    for (name, shapes) in wanted {
        let mut pieces: Vec<usize> = Vec::new();
        for (layer, rect) in shapes {
            let net = net_of(*layer, rect)?;
            if !pieces.contains(&net) {
                pieces.push(net);
            }
        }
        if pieces.len() > 1 {
            faults.push(format!("{name} is open ({} pieces)", pieces.len()));
        }
        for net in pieces {
            if let Some(other) = owner.insert(net, name) {
                if other != name {
                    faults.push(format!("{other} is shorted to {name}"));
                }
            }
        }
    }
    for (index, net) in found.iter().enumerate() {
        if let Some(net) = net {
            if !owner.contains_key(net) {
                let (x, y) = cell.shapes[index].rect.centre();
                faults.push(format!("floating {} at ({}, {}) um", cell.shapes[index].layer.name, crate::geom::um(x), crate::geom::um(y)));
                owner.insert(*net, "");
            }
        }
    }
    if faults.is_empty() {
        Ok(())
    } else {
        Err(Error::new(format!("{}: {}", cell.name, faults.join("; "))))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::CellClass;

    fn two_pads() -> Cell {
        let mut cell = Cell::frame("X", 6, CellClass::Core);
        cell.add_metal("A", Rect::new(340, 1600, 500, 1760));
        cell.add_metal("B", Rect::new(1600, 1600, 1760, 1760));
        cell
    }

    #[test]
    fn separate_pads_are_two_nets() {
        let cell = two_pads();
        compare(&cell, &terminals(&cell)).unwrap();
    }

    #[test]
    fn a_wire_between_two_nets_is_a_short() {
        let mut cell = two_pads();
        let wanted = terminals(&cell);
        cell.add_metal("A", Rect::new(420, 1600, 1680, 1760));
        let error = compare(&cell, &wanted).unwrap_err().to_string();
        assert!(error.contains("A is shorted to B"), "{error}");
    }

    #[test]
    fn shapes_meeting_only_at_a_corner_are_open() {
        let mut cell = Cell::frame("X", 6, CellClass::Core);
        cell.add_metal("A", Rect::new(340, 1600, 500, 1760));
        cell.add_metal("A", Rect::new(500, 1760, 660, 1920));
        let error = compare(&cell, &terminals(&cell)).unwrap_err().to_string();
        assert!(error.contains("A is open (2 pieces)"), "{error}");
    }

    #[test]
    fn metal2_joins_only_through_a_via() {
        let mut cell = two_pads();
        cell.add_metal("B", Rect::new(340, 1600, 500, 1760));
        let mut wanted = terminals(&cell);
        wanted.remove("A");
        cell.shapes.retain(|shape| shape.net.as_deref() != Some("A"));
        // a Metal2 bridge over both pads, with a via at one end only
        cell.add_net(METAL2, "B", Rect::new(320, 1580, 1780, 1780));
        cell.add_net(VIA1, "B", Rect::centred(420, 1680, 190, 190));
        let error = compare(&cell, &wanted).unwrap_err().to_string();
        assert!(error.contains("B is open (2 pieces)"), "{error}");
        cell.add_net(VIA1, "B", Rect::centred(1680, 1680, 190, 190));
        compare(&cell, &wanted).unwrap();
    }

    #[test]
    fn metal_that_joins_no_terminal_is_floating() {
        let mut cell = two_pads();
        let wanted = terminals(&cell);
        cell.add_metal("A", Rect::new(760, 2440, 920, 3020));
        let error = compare(&cell, &wanted).unwrap_err().to_string();
        assert!(error.contains("floating Metal1 at (0.84, 2.73) um"), "{error}");
    }

    #[test]
    fn a_missing_terminal_is_an_error() {
        let cell = two_pads();
        let mut wanted = terminals(&cell);
        wanted.get_mut("A").unwrap().push((METAL1, Rect::new(0, 0, 10, 10)));
        assert!(compare(&cell, &wanted).unwrap_err().to_string().contains("is not drawn"));
    }
}
