// Grid router

use std::cmp::Reverse;
use std::collections::{BTreeMap, BinaryHeap};

use crate::access::{self, Access};
use crate::extract;
use crate::geom::{Nm, Rect};
use crate::layout::Cell;
use crate::tech::*;
use crate::template::*;
use crate::Error;

const HALF_WIRE: Nm = METAL1_WIDTH / 2;
/// Metal1 and Metal2 reach this far past a Via1 centre along a jumper: half the cut and the end cap.
const VIA_REACH: Nm = VIA1_SIZE / 2 + VIA1_ENDCAP;
/// Metal1 landing pad of a Via1, the end cap on every side.
const VIA_PAD: Nm = VIA1_SIZE + 2 * VIA1_ENDCAP;
/// Shortest jumper in grid steps: its two Metal1 pads must stand M1.b apart.
const SHORTEST_JUMP: i64 = 2;

// Costs, in tenths of a Metal1 grid step
const STEP: u32 = 10;
const BEND: u32 = 5;
const VIA: u32 = 30;
const METAL2_STEP: u32 = 12;

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Node {
    column: i64,
    track: i64,
}

impl Node {
    fn at(&self) -> (Nm, Nm) {
        (column_x(self.column), track_y(self.track))
    }

    fn dot(&self) -> Rect {
        let (x, y) = self.at();
        Rect::centred(x, y, METAL1_WIDTH, METAL1_WIDTH)
    }

    fn shifted(&self, (columns, tracks): (i64, i64), by: i64) -> Node {
        Node { column: self.column + columns * by, track: self.track + tracks * by }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
enum Heading {
    Start,
    Horizontal,
    Vertical,
    Jumped,
}

type State = (Node, Heading);
type Drawn = Vec<(Layer, Rect)>;

const DIRECTIONS: [(i64, i64); 4] = [(1, 0), (-1, 0), (0, 1), (0, -1)];

/// Grows `rect` along its own length until it meets `other`, where `other` lies straight
/// ahead and spans the whole width of `rect`. A wire that stops short of a shape of its own
/// net would leave a notch under M1.b.
fn bridge(rect: &Rect, other: &Rect) -> Option<Rect> {
    let upright = rect.height() >= rect.width();
    let lying = rect.width() >= rect.height();
    if upright && other.x0 <= rect.x0 && rect.x1 <= other.x1 {
        if rect.y1 < other.y0 {
            return Some(Rect::new(rect.x0, rect.y0, rect.x1, other.y0));
        }
        if other.y1 < rect.y0 {
            return Some(Rect::new(rect.x0, other.y1, rect.x1, rect.y1));
        }
    }
    if lying && other.y0 <= rect.y0 && rect.y1 <= other.y1 {
        if rect.x1 < other.x0 {
            return Some(Rect::new(rect.x0, rect.y0, other.x0, rect.y1));
        }
        if other.x1 < rect.x0 {
            return Some(Rect::new(other.x1, rect.y0, rect.x1, rect.y1));
        }
    }
    None
}

/// Narrow shapes are found by their left edge; wider ones, such as the rails, are always looked at.
const NARROW: Nm = 4 * GRID;

/// The shapes of one layer, found by where they stand.
struct Nearby {
    /// Left edge and index in the cell's shapes of each shape at most NARROW wide, by left edge.
    narrow: Vec<(Nm, usize)>,
    wide: Vec<usize>,
}

impl Nearby {
    fn new(cell: &Cell, layer: Layer) -> Nearby {
        let mut nearby = Nearby { narrow: Vec::new(), wide: Vec::new() };
        for (index, shape) in cell.shapes.iter().enumerate().filter(|(_, shape)| shape.layer == layer) {
            if shape.rect.width() <= NARROW {
                nearby.narrow.push((shape.rect.x0, index));
            } else {
                nearby.wide.push(index);
            }
        }
        nearby.narrow.sort_unstable();
        nearby
    }

    /// The indices, in the cell's order, of every shape that may stand within `space` of `rect`.
    fn around(&self, rect: &Rect, space: Nm) -> Vec<usize> {
        let first = self.narrow.partition_point(|(x0, _)| *x0 < rect.x0 - space - NARROW);
        let mut found: Vec<usize> =
            self.narrow[first..].iter().take_while(|(x0, _)| *x0 <= rect.x1 + space).map(|(_, index)| *index).collect();
        found.extend(&self.wide);
        found.sort_unstable();
        found
    }
}

/// The search for one connection of one net.
struct Search<'a> {
    cell: &'a Cell,
    net: &'a str,
    /// Nets with a gate contact may run along the pin tracks.
    gate_net: bool,
    first_column: i64,
    last_column: i64,
    /// Pins' access points that the wiring keeps free.
    access: &'a [Access],
    metal1: Nearby,
    metal2: Nearby,
    via1: Nearby,
}

impl<'a> Search<'a> {
    fn new(cell: &'a Cell, net: &'a str, gate_net: bool, access: &'a [Access]) -> Search<'a> {
        Search {
            cell,
            net,
            gate_net,
            first_column: 1,
            last_column: cell.sites - 1,
            access,
            metal1: Nearby::new(cell, METAL1),
            metal2: Nearby::new(cell, METAL2),
            via1: Nearby::new(cell, VIA1),
        }
    }

    fn same_net(&self, net: &Option<String>) -> bool {
        net.as_deref() == Some(self.net)
    }

    /// The Metal1 rectangle that can be drawn for `rect`, bridged to shapes of its own net
    /// where it stops short of them, or None where it would come too close to another net.
    fn fit_metal1(&self, rect: Rect) -> Option<Rect> {
        let mut rect = rect;
        'grown: for _ in 0..4 {
            for index in self.metal1.around(&rect, METAL1_WIDE_SPACE) {
                let shape = &self.cell.shapes[index];
                let space = metal1_space(&rect, &shape.rect);
                if !rect.closer_than(&shape.rect, space) {
                    continue;
                }
                if !self.same_net(&shape.net) {
                    return None;
                }
                if rect.joins(&shape.rect) {
                    continue;
                }
                rect = bridge(&rect, &shape.rect)?;
                continue 'grown;
            }
            return self.access.iter().all(|point| point.admits_metal1(self.net, &rect)).then_some(rect);
        }
        None
    }

    fn clear(&self, layer: Layer, rect: &Rect, space: Nm) -> bool {
        let kept = self.access.iter().all(|point| match layer {
            METAL2 => point.admits_metal2(rect),
            VIA1 => point.admits_via1(rect),
            _ => true,
        });
        let nearby = match layer {
            METAL1 => &self.metal1,
            METAL2 => &self.metal2,
            VIA1 => &self.via1,
            _ => unreachable!("the router keeps space only on Metal1, Via1 and Metal2"),
        };
        kept && nearby.around(rect, space).into_iter().map(|index| &self.cell.shapes[index]).all(|shape| {
            !rect.closer_than(&shape.rect, space) || (self.same_net(&shape.net) && rect.overlaps(&shape.rect))
        })
    }

    fn inside(&self, node: &Node) -> bool {
        (self.first_column..=self.last_column).contains(&node.column) && (0..=TRACKS).contains(&node.track)
    }

    fn step(&self, from: Node, to: Node, heading: Heading) -> Option<(Heading, u32, Drawn)> {
        let horizontal = from.track == to.track;
        if horizontal && !(FIRST_TRACK..=LAST_TRACK).contains(&to.track) {
            return None;
        }
        if horizontal && GATE_TRACKS.contains(&to.track) && !self.gate_net {
            return None;
        }
        let (xa, ya) = from.at();
        let (xb, yb) = to.at();
        let wire = Rect::new(xa, ya, xb, yb).grow(HALF_WIRE);
        let drawn = self.fit_metal1(wire)?;
        let next = if horizontal { Heading::Horizontal } else { Heading::Vertical };
        let turn = matches!(heading, Heading::Horizontal | Heading::Vertical) && heading != next;
        Some((next, STEP + if turn { BEND } else { 0 }, vec![(METAL1, drawn)]))
    }

    fn landing(&self, node: &Node) -> Option<Drawn> {
        if !(FIRST_TRACK..=LAST_TRACK).contains(&node.track) {
            return None;
        }
        let (x, y) = node.at();
        let pad = Rect::centred(x, y, VIA_PAD, VIA_PAD);
        let cut = Rect::centred(x, y, VIA1_SIZE, VIA1_SIZE);
        if self.fit_metal1(pad) != Some(pad) || !self.clear(VIA1, &cut, VIA1_SPACE) {
            return None;
        }
        Some(vec![(METAL1, pad), (VIA1, cut)])
    }

    /// Straight Metal2 jumpers from `from`, with a Via1 and its pads at each end, that keep
    /// clear of the shapes `own` that the path has drawn before.
    fn jumps(&self, from: Node, own: &Drawn) -> Vec<(Node, u32, Drawn)> {
        let mut found = Vec::new();
        let Some(start) = self.landing(&from).filter(|drawn| clear_of_own(own, drawn)) else { return found };
        for direction in DIRECTIONS {
            for length in SHORTEST_JUMP.. {
                let to = from.shifted(direction, length);
                if !self.inside(&to) {
                    break;
                }
                let ((xa, ya), (xb, yb)) = (from.at(), to.at());
                let half = METAL2_WIDTH / 2;
                let bar = if direction.1 == 0 {
                    Rect::new(xa.min(xb) - VIA_REACH, ya - half, xa.max(xb) + VIA_REACH, ya + half)
                } else {
                    Rect::new(xa - half, ya.min(yb) - VIA_REACH, xa + half, ya.max(yb) + VIA_REACH)
                };
                // a longer jumper in this direction would cover the same obstacle
                if !self.clear(METAL2, &bar, METAL2_SPACE) {
                    break;
                }
                if let Some(end) = self.landing(&to) {
                    let mut drawn = start.clone();
                    drawn.extend(end);
                    drawn.push((METAL2, bar));
                    if clear_of_own(own, &drawn) {
                        found.push((to, 2 * VIA + METAL2_STEP * length as u32, drawn));
                    }
                }
            }
        }
        found
    }

    fn moves(&self, (node, heading): State, own: &Drawn) -> Vec<(State, u32, Drawn)> {
        let mut moves = Vec::new();
        for direction in DIRECTIONS {
            let to = node.shifted(direction, 1);
            if self.inside(&to) {
                if let Some((next, cost, drawn)) = self.step(node, to, heading) {
                    moves.push(((to, next), cost, drawn));
                }
            }
        }
        if heading != Heading::Jumped {
            for (to, cost, drawn) in self.jumps(node, own) {
                moves.push(((to, Heading::Jumped), cost, drawn));
            }
        }
        moves
    }

    /// Cheapest path from any grid node inside `tree` to a shape of `targets`, as the shapes to draw.
    fn connect(&self, tree: &[Rect], targets: &[Rect]) -> Option<Drawn> {
        let reaches = |drawn: &Drawn| drawn.iter().any(|(layer, rect)| *layer == METAL1 && targets.iter().any(|t| rect.joins(t)));
        let mut best: BTreeMap<State, u32> = BTreeMap::new();
        let mut came: Came = BTreeMap::new();
        let mut queue = BinaryHeap::new();

        for column in self.first_column..=self.last_column {
            for track in 0..=TRACKS {
                // a node on the tree, or one whose dot bridges a short gap to it
                let node = Node { column, track };
                let (x, y) = node.at();
                let on_tree = tree.iter().any(|rect| rect.contains(&Rect::new(x, y, x, y)));
                let fitted = self.fit_metal1(node.dot());
                let stub = fitted.filter(|dot| *dot != node.dot() && tree.iter().any(|rect| dot.joins(rect)));
                if !on_tree && stub.is_none() {
                    continue;
                }
                // draw the bridged dot, or the plain one where it already meets a target
                let first = stub.or(fitted.filter(|dot| targets.iter().any(|target| dot.joins(target))));
                let drawn: Drawn = first.map(|dot| vec![(METAL1, dot)]).unwrap_or_default();
                let state = (node, Heading::Start);
                let done = reaches(&drawn);
                best.insert(state, 0);
                came.insert(state, (None, drawn, done));
                queue.push(Reverse((0, state)));
            }
        }

        while let Some(Reverse((cost, state))) = queue.pop() {
            if best.get(&state).is_some_and(|&known| known < cost) {
                continue;
            }
            if came[&state].2 {
                return Some(self.trace(&came, state));
            }
            let own = shapes_to(&came, state);
            for (next, price, drawn) in self.moves(state, &own) {
                let total = cost + price;
                if best.get(&next).is_some_and(|&known| known <= total) {
                    continue;
                }
                let done = reaches(&drawn);
                best.insert(next, total);
                came.insert(next, (Some(state), drawn, done));
                queue.push(Reverse((total, next)));
            }
        }
        None
    }

    fn trace(&self, came: &Came, last: State) -> Drawn {
        merge(shapes_to(came, last))
    }
}

type Came = BTreeMap<State, (Option<State>, Drawn, bool)>;

/// The shapes of the path that ends at `last`, from its end back to its start.
fn shapes_to(came: &Came, last: State) -> Drawn {
    let mut drawn = Vec::new();
    let mut state = Some(last);
    while let Some(current) = state {
        let (previous, shapes, _) = &came[&current];
        drawn.extend(shapes.iter().copied());
        state = *previous;
    }
    drawn
}

/// True where every new shape of a jumper either joins each earlier shape of its own path on
/// its layer or stands the layer's space from it. The search checks a step only against the
/// cell, so two landings of one path one grid step apart would leave a Metal1 notch.
fn clear_of_own(own: &Drawn, new: &Drawn) -> bool {
    new.iter().all(|(layer, rect)| {
        own.iter().filter(|(other, _)| other == layer).all(|(_, earlier)| {
            let space = if *layer == METAL1 {
                metal1_space(rect, earlier)
            } else if *layer == METAL2 {
                METAL2_SPACE
            } else {
                VIA1_SPACE
            };
            rect.joins(earlier) || !rect.closer_than(earlier, space)
        })
    })
}

/// Joins Metal1 rectangles of one path that continue each other in a straight line.
fn merge(mut drawn: Drawn) -> Drawn {
    let mut merged = true;
    while merged {
        merged = false;
        'pairs: for a in 0..drawn.len() {
            for b in a + 1..drawn.len() {
                let ((layer_a, ra), (layer_b, rb)) = (drawn[a], drawn[b]);
                if layer_a != METAL1 || layer_b != METAL1 || !ra.joins(&rb) {
                    continue;
                }
                let column = ra.x0 == rb.x0 && ra.x1 == rb.x1;
                let row = ra.y0 == rb.y0 && ra.y1 == rb.y1;
                if column || row {
                    drawn[a].1 = Rect::new(ra.x0.min(rb.x0), ra.y0.min(rb.y0), ra.x1.max(rb.x1), ra.y1.max(rb.y1));
                    drawn.remove(b);
                    merged = true;
                    break 'pairs;
                }
            }
        }
    }
    drawn
}

/// Nets that end on a gate contact: a Cont over GatPoly under one of their Metal1 shapes.
fn gate_nets(cell: &Cell) -> Vec<String> {
    let gate_contacts: Vec<Rect> =
        cell.on(CONT).map(|shape| shape.rect).filter(|cut| cell.on(GATPOLY).any(|poly| poly.rect.overlaps(cut))).collect();
    let mut nets = Vec::new();
    for shape in cell.on(METAL1) {
        if let Some(net) = &shape.net {
            if gate_contacts.iter().any(|cut| shape.rect.contains(cut)) && !nets.contains(net) {
                nets.push(net.clone());
            }
        }
    }
    nets
}

/// The pieces of a net that are not joined yet, each as its Metal1 rectangles, the first
/// piece holding the net's first shape. Pieces are found from the drawn shapes.
fn pieces(cell: &Cell, net: &str) -> Vec<Vec<Rect>> {
    let found = extract::nets(cell);
    let mut order: Vec<usize> = Vec::new();
    let mut pieces: Vec<Vec<Rect>> = Vec::new();
    for (shape, number) in cell.shapes.iter().zip(&found) {
        let Some(number) = number else { continue };
        if shape.net.as_deref() != Some(net) {
            continue;
        }
        let index = order.iter().position(|known| known == number).unwrap_or_else(|| {
            order.push(*number);
            pieces.push(Vec::new());
            order.len() - 1
        });
        if shape.layer == METAL1 {
            pieces[index].push(shape.rect);
        }
    }
    pieces
}

/// Joins the pieces of one net; false where a piece cannot be reached.
fn route_net(cell: &mut Cell, net: &str, gate_net: bool, access: &[Access]) -> bool {
    loop {
        let pieces = pieces(cell, net);
        if pieces.len() < 2 {
            return true;
        }
        let targets: Vec<Rect> = pieces[1..].iter().flatten().copied().collect();
        let search = Search::new(cell, net, gate_net, access);
        let Some(drawn) = search.connect(&pieces[0], &targets) else { return false };
        for (layer, rect) in drawn {
            cell.add_net(layer, net, rect);
        }
    }
}

/// Wires the nets of a cell on the grid, in the order given, on Metal1 and, where Metal1 is
/// blocked, on straight Metal2 jumpers. Where a net cannot be routed, the routing is tried
/// again with the nets that failed first, once for each net at most. The result is checked
/// by extracting the drawn metal into nets and comparing them with the nets drawn before
/// routing, so an open, a short or floating metal is an error, never a drawn cell.
pub fn route(cell: &mut Cell, nets: &[&str]) -> Result<(), Error> {
    route_keeping(cell, nets, &[])
}

/// Routes as `route` does, and keeps one access point of each of `pins` free for the block
/// router (see `access`). Each pin takes its best point that fits beside the points of the
/// pins before it; where the cell does not route with those, each pin in turn tries its
/// other points, keeping the first with which the whole cell routes.
pub fn route_pins(cell: &mut Cell, nets: &[&str], pins: &[&str]) -> Result<(), Error> {
    let options: Vec<Vec<Access>> = pins.iter().map(|pin| access::candidates(cell, pin)).collect();
    if let Some((pin, _)) = pins.iter().zip(&options).find(|(_, found)| found.is_empty()) {
        return Err(Error::new(format!("{}: pin {pin} has no point where a Via1 can land", cell.name)));
    }
    let fits = |chosen: &[Access], point: &Access| chosen.iter().all(|other| other.fits_beside(point));
    let mut chosen: Vec<Access> = Vec::new();
    for (pin, found) in pins.iter().zip(&options) {
        let Some(point) = found.iter().find(|point| fits(&chosen, point)) else {
            return Err(Error::new(format!("{}: no access point of pin {pin} fits beside the other pins'", cell.name)));
        };
        chosen.push(point.clone());
    }
    let mut last_error = match route_keeping(cell, nets, &chosen) {
        Ok(()) => {
            cell.access = chosen;
            return Ok(());
        }
        Err(error) => error,
    };
    for index in 0..pins.len() {
        for point in &options[index] {
            let others: Vec<Access> = chosen.iter().enumerate().filter(|(at, _)| *at != index).map(|(_, other)| other.clone()).collect();
            if *point == chosen[index] || !fits(&others, point) {
                continue;
            }
            let mut trial = chosen.clone();
            trial[index] = point.clone();
            match route_keeping(cell, nets, &trial) {
                Ok(()) => {
                    cell.access = trial;
                    return Ok(());
                }
                Err(error) => last_error = error,
            }
        }
    }
    Err(last_error)
}

fn route_keeping(cell: &mut Cell, nets: &[&str], access: &[Access]) -> Result<(), Error> {
    let wanted = extract::terminals(cell);
    if let Some(missing) = nets.iter().find(|net| !wanted.contains_key(**net)) {
        return Err(Error::new(format!("{}: net {missing} has no shape to route from", cell.name)));
    }
    let gate = gate_nets(cell);

    let mut order: Vec<&str> = nets.to_vec();
    let mut failed: Vec<&str> = Vec::new();
    for _ in 0..nets.len().max(1) {
        let mut trial = cell.clone();
        failed = order.iter().copied().filter(|net| !route_net(&mut trial, net, gate.iter().any(|g| g == net), access)).collect();
        if failed.is_empty() {
            extract::compare(&trial, &wanted)?;
            *cell = trial;
            return Ok(());
        }
        let mut next = failed.clone();
        next.extend(order.iter().copied().filter(|net| !failed.contains(net)));
        if next == order {
            break;
        }
        order = next;
    }
    Err(Error::new(format!("{}: unrouted nets {}", cell.name, failed.join(", "))))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::CellClass;

    fn pad(cell: &mut Cell, net: &str, column: i64, track: i64) {
        cell.add_metal(net, Rect::centred(column_x(column), track_y(track), METAL1_WIDTH, 620));
    }

    #[test]
    fn two_pads_on_one_track_join_straight() {
        let mut cell = Cell::frame("X", 8, CellClass::Core);
        pad(&mut cell, "A", 2, 4);
        pad(&mut cell, "A", 6, 4);
        cell.add(CONT, Rect::centred(column_x(2), track_y(4), CONT_SIZE, CONT_SIZE));
        cell.add(GATPOLY, Rect::centred(column_x(2), track_y(4), GATE_LENGTH, 400));
        route(&mut cell, &["A"]).unwrap();
        let wires: Vec<Rect> = cell.metal("A").into_iter().skip(2).collect();
        assert_eq!(wires, vec![Rect::new(760, 1600, 2600, 1760)]);
    }

    #[test]
    fn only_gate_nets_run_along_the_pin_tracks() {
        let mut cell = Cell::frame("X", 8, CellClass::Core);
        pad(&mut cell, "Y", 2, 4);
        pad(&mut cell, "Y", 6, 4);
        route(&mut cell, &["Y"]).unwrap();
        for wire in cell.metal("Y").into_iter().skip(2) {
            let lying = wire.width() > wire.height();
            assert!(!(lying && wire.y0 < track_y(5) + HALF_WIRE && wire.y1 > track_y(4) - HALF_WIRE), "{wire:?}");
        }
    }

    fn search<'a>(cell: &'a Cell, net: &'a str) -> Search<'a> {
        Search::new(cell, net, false, &[])
    }

    #[test]
    fn other_nets_stand_off_by_the_space_rules_and_one_nm_less_is_refused() {
        let wire = Rect::new(340, 1600, 1340, 1760);
        for (gap, fits) in [(METAL1_SPACE, true), (METAL1_SPACE - 1, false)] {
            let mut cell = Cell::frame("X", 6, CellClass::Core);
            cell.add_metal("B", Rect::new(340, 1760 + gap, 1340, 1920 + gap));
            assert_eq!(search(&cell, "A").fit_metal1(wire).is_some(), fits, "Metal1 gap {gap}");
        }
        let bar = Rect::new(275, 1580, 1825, 1780);
        for (gap, clear) in [(METAL2_SPACE, true), (METAL2_SPACE - 1, false)] {
            let mut cell = Cell::frame("X", 6, CellClass::Core);
            cell.add_net(METAL2, "B", Rect::new(275, 1780 + gap, 1825, 1980 + gap));
            assert_eq!(search(&cell, "A").clear(METAL2, &bar, METAL2_SPACE), clear, "Metal2 gap {gap}");
        }
        let cut = Rect::centred(840, 1680, VIA1_SIZE, VIA1_SIZE);
        for (gap, clear) in [(VIA1_SPACE, true), (VIA1_SPACE - 1, false)] {
            let mut cell = Cell::frame("X", 6, CellClass::Core);
            cell.add_net(VIA1, "A", Rect::centred(840 + VIA1_SIZE + gap, 1680, VIA1_SIZE, VIA1_SIZE));
            assert_eq!(search(&cell, "A").clear(VIA1, &cut, VIA1_SPACE), clear, "Via1 gap {gap}");
        }
    }

    #[test]
    fn shortest_jumper_clears_the_metal1_space_and_the_metal2_area() {
        let pitch = SHORTEST_JUMP * GRID;
        assert!(pitch - VIA_PAD >= METAL1_SPACE);
        assert!(GRID - VIA_PAD < METAL1_SPACE);
        assert!(METAL2_WIDTH * (pitch + 2 * VIA_REACH) >= METAL2_AREA);
        assert!(METAL2_WIDTH * (GRID + 2 * VIA_REACH) < METAL2_AREA);
        assert!((METAL2_WIDTH - VIA1_SIZE) / 2 >= 5);
    }

    #[test]
    fn wire_stopping_short_of_its_own_strap_is_bridged() {
        let strap = Rect::new(340, 2660, 500, 4620);
        let cell = {
            let mut cell = Cell::frame("X", 4, CellClass::Core);
            cell.add_metal("Y", strap);
            cell
        };
        let search = search(&cell, "Y");
        let below = Rect::new(340, 2020, 500, 2600);
        assert_eq!(search.fit_metal1(below), Some(Rect::new(340, 2020, 500, 2660)));
        // a lying wire under the strap's end would only widen, so it is refused
        assert_eq!(search.fit_metal1(Rect::new(340, 2440, 1340, 2600)), None);
        let other = Search::new(&cell, "Z", false, &[]);
        assert_eq!(other.fit_metal1(below), None);
    }

    #[test]
    fn a_jumper_keeps_the_space_from_its_own_path_and_one_nm_less_is_refused() {
        let pad = |x: Nm| Rect::centred(x, 2520, VIA_PAD, VIA_PAD);
        let earlier: Drawn = vec![(METAL1, pad(2100))];
        for (gap, clear) in [(METAL1_SPACE, true), (METAL1_SPACE - 1, false)] {
            let new = vec![(METAL1, pad(2100 + VIA_PAD + gap))];
            assert_eq!(clear_of_own(&earlier, &new), clear, "Metal1 gap {gap}");
        }
        let touching = vec![(METAL1, pad(2100 + VIA_PAD))];
        assert!(clear_of_own(&earlier, &touching));
        let bar = |x: Nm| Rect::new(x, 2420, x + 840, 2620);
        for (gap, clear) in [(METAL2_SPACE, true), (METAL2_SPACE - 1, false)] {
            let own = vec![(METAL2, bar(0))];
            assert_eq!(clear_of_own(&own, &vec![(METAL2, bar(840 + gap))]), clear, "Metal2 gap {gap}");
        }
    }

    #[test]
    fn unknown_net_is_refused() {
        let mut cell = Cell::frame("X", 4, CellClass::Core);
        let error = route(&mut cell, &["NOPE"]).unwrap_err().to_string();
        assert!(error.contains("net NOPE"), "{error}");
    }
}
