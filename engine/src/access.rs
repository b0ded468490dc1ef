// Pin access points

use crate::geom::{Nm, Rect};
use crate::layout::Cell;
use crate::tech::*;
use crate::template::*;

/// Metal1 landing of the kit's Via1_YY, upright: 0.21 x 0.29 um (V1.c and V1.c1 on a 0.19 um cut).
pub const LANDING_WIDTH: Nm = VIA1_SIZE + 2 * 10;
pub const LANDING_HEIGHT: Nm = VIA1_SIZE + 2 * VIA1_ENDCAP;
/// Metal2 pad of Via1_YY, upright: 0.20 x 0.29 um, and the Metal2 wire that leaves it.
pub const PAD_HEIGHT: Nm = VIA1_SIZE + 2 * VIA1_ENDCAP;

/// A point where the block router can land a Via1 on a pin: on a grid column, which is a
/// Metal2 track of the block, and on a Metal1 track. Other nets keep M1.b from its Metal1
/// landing, and every Metal2 shape of the cell keeps M2.b from the Metal2 that runs from its
/// pad along the track to the nearer cell edge.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Access {
    pub net: String,
    pub column: i64,
    pub track: i64,
    pub landing: Rect,
    pub corridor: Rect,
}

impl Access {
    fn at(net: &str, column: i64, track: i64) -> Access {
        let (x, y) = (column_x(column), track_y(track));
        let half = METAL2_WIDTH / 2;
        let corridor = if y < ROW_HEIGHT / 2 {
            Rect::new(x - half, 0, x + half, y + PAD_HEIGHT / 2)
        } else {
            Rect::new(x - half, y - PAD_HEIGHT / 2, x + half, ROW_HEIGHT)
        };
        Access {
            net: net.to_string(),
            column,
            track,
            landing: Rect::centred(x, y, LANDING_WIDTH, LANDING_HEIGHT),
            corridor,
        }
    }

    /// The Via1 cut of the point.
    pub fn cut(&self) -> Rect {
        Rect::centred(column_x(self.column), track_y(self.track), VIA1_SIZE, VIA1_SIZE)
    }

    /// True where a Metal1 shape of `net` may stand at `rect`.
    pub fn admits_metal1(&self, net: &str, rect: &Rect) -> bool {
        net == self.net || !rect.closer_than(&self.landing, METAL1_SPACE)
    }

    /// True where a Metal2 shape of any net may stand at `rect`.
    pub fn admits_metal2(&self, rect: &Rect) -> bool {
        !rect.closer_than(&self.corridor, METAL2_SPACE)
    }

    /// True where a Via1 cut may stand at `rect`.
    pub fn admits_via1(&self, rect: &Rect) -> bool {
        !rect.closer_than(&self.cut(), VIA1_SPACE)
    }

    /// True where two points, of two pins, can both be kept.
    pub fn fits_beside(&self, other: &Access) -> bool {
        self.admits_metal2(&other.corridor)
            && other.admits_metal1(&self.net, &self.landing)
            && self.admits_metal1(&other.net, &other.landing)
    }

    /// True where the drawn cell keeps the point: the landing overlaps a Metal1 shape of the
    /// pin across its width, no other net's Metal1 comes within M1.b of it, no Metal2 within
    /// M2.b of the corridor and no Via1 within V1.b of the cut.
    pub fn kept_in(&self, cell: &Cell) -> bool {
        let landing = &self.landing;
        let on_pin = cell.metal(&self.net).iter().any(|strip| {
            landing.x0 <= strip.x0 && strip.x1 <= landing.x1 && strip.y0 <= landing.y0 && landing.y1 <= strip.y1
        });
        on_pin
            && cell.on(METAL1).all(|shape| shape.net.as_deref().is_some_and(|net| self.admits_metal1(net, &shape.rect)))
            && cell.on(METAL2).all(|shape| self.admits_metal2(&shape.rect))
            && cell.on(VIA1).all(|shape| self.admits_via1(&shape.rect))
    }
}

/// The points where a Via1 could land on `net` before routing, best first: on an upright
/// 0.16 um strip of the net that spans the landing's height, clear of other nets' Metal1 and
/// of all Metal2. Points with the shorter corridor come first, then those nearer a cell side,
/// where fewer of the cell's own Metal2 jumpers have to pass.
pub fn candidates(cell: &Cell, net: &str) -> Vec<Access> {
    let mut found = Vec::new();
    for strip in cell.metal(net) {
        if strip.width() != METAL1_WIDTH || (strip.x0 + strip.x1) % (2 * GRID) != 0 {
            continue;
        }
        let column = (strip.x0 + strip.x1) / 2 / GRID;
        for track in FIRST_TRACK..=LAST_TRACK {
            let point = Access::at(net, column, track);
            if point.kept_in(cell) && !found.contains(&point) {
                found.push(point);
            }
        }
    }
    found.sort_by_key(|point| (point.corridor.height(), point.column.min(cell.sites - point.column), point.column, point.track));
    found
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::CellClass;

    /// An eight-site frame with a gate pad of A on column 2, track 4, as INV_S1 draws it.
    fn with_pin() -> Cell {
        let mut cell = Cell::frame("X", 8, CellClass::Core);
        cell.add_metal("A", Rect::centred(column_x(2), track_y(4), METAL1_WIDTH, 620));
        cell
    }

    #[test]
    fn the_landing_is_via1_yy_and_the_corridor_runs_to_the_nearer_edge() {
        let low = Access::at("A", 2, 4);
        assert_eq!(low.landing, Rect::new(735, 1535, 945, 1825));
        assert_eq!(low.corridor, Rect::new(740, 0, 940, 1825));
        assert_eq!(Access::at("A", 2, 5).corridor, Rect::new(740, 0, 940, 2245));
        // track 6 stands at half the row height, and its corridor runs up
        assert_eq!(Access::at("A", 2, 6).corridor, Rect::new(740, 2375, 940, ROW_HEIGHT));
    }

    #[test]
    fn other_nets_keep_m1b_from_the_landing_and_one_nm_less_is_refused() {
        // beside a 0.16 um pin, M1.b from the 0.21 um landing is 0.205 um from the pin
        for (gap, kept) in [(205, true), (204, false), (195, false)] {
            let mut cell = with_pin();
            let x = column_x(2) + METAL1_WIDTH / 2 + gap;
            cell.add_metal("B", Rect::new(x, 1300, x + 290, 2000));
            assert_eq!(Access::at("A", 2, 4).kept_in(&cell), kept, "Metal1 of B {gap} nm from the pin");
        }
        let mut own = with_pin();
        own.add_metal("A", Rect::new(1000, 1300, 1290, 2000));
        assert!(Access::at("A", 2, 4).kept_in(&own), "Metal1 of the pin's own net");
    }

    #[test]
    fn every_metal2_keeps_m2b_from_the_corridor_and_one_nm_less_is_refused() {
        for (gap, kept) in [(METAL2_SPACE, true), (METAL2_SPACE - 1, false)] {
            let mut cell = with_pin();
            // a bar beside the corridor, and one above the pad on the far side
            cell.add_net(METAL2, "A", Rect::new(940 + gap, 300, 940 + gap + 200, 1500));
            assert_eq!(Access::at("A", 2, 4).kept_in(&cell), kept, "Metal2 {gap} nm beside the corridor");
            let mut above = with_pin();
            above.add_net(METAL2, "B", Rect::new(300, 1825 + gap, 2000, 1825 + gap + 200));
            assert_eq!(Access::at("A", 2, 4).kept_in(&above), kept, "Metal2 {gap} nm above the pad");
        }
        let mut across = with_pin();
        across.add_net(METAL2, "B", Rect::new(300, 1160, 2000, 1360));
        assert!(!Access::at("A", 2, 4).kept_in(&across), "a bar across the corridor below the pad");
    }

    #[test]
    fn a_via1_keeps_v1b_from_the_cut_and_one_nm_less_is_refused() {
        for (gap, kept) in [(VIA1_SPACE, true), (VIA1_SPACE - 1, false)] {
            let point = Access::at("A", 2, 4);
            let cut = point.cut();
            let beside = Rect::new(cut.x1 + gap, cut.y0, cut.x1 + gap + VIA1_SIZE, cut.y1);
            assert_eq!(point.admits_via1(&beside), kept, "Via1 {gap} nm away");
        }
    }

    #[test]
    fn a_landing_off_the_pin_or_past_its_end_is_not_a_point() {
        let cell = with_pin();
        assert!(Access::at("A", 2, 4).kept_in(&cell));
        // the pad spans 1.37 to 1.99 um, and track 3 or 5 puts the landing past its ends
        assert!(!Access::at("A", 2, 3).kept_in(&cell));
        assert!(!Access::at("A", 2, 5).kept_in(&cell));
        assert!(!Access::at("A", 3, 4).kept_in(&cell));
        assert!(!Access::at("B", 2, 4).kept_in(&cell));
    }

    #[test]
    fn candidates_come_shorter_corridor_first_then_nearer_a_side_in_either_drawing_order() {
        let pads = [(6, 4), (2, 4), (4, 3)];
        for order in [[0, 1, 2], [2, 1, 0]] {
            let mut cell = Cell::frame("X", 12, CellClass::Core);
            for index in order {
                let (column, track) = pads[index];
                cell.add_metal("A", Rect::centred(column_x(column), track_y(track), METAL1_WIDTH, 620));
            }
            let found: Vec<(i64, i64)> = candidates(&cell, "A").iter().map(|point| (point.column, point.track)).collect();
            assert_eq!(found, [(4, 3), (2, 4), (6, 4)], "pads drawn in the order {order:?}");
        }
    }

    #[test]
    fn two_pins_whose_corridors_cross_are_refused() {
        // B's only point, on track 2 of A's column, stands in the corridor of A's point
        let mut cell = with_pin();
        cell.add_metal("B", Rect::centred(column_x(2), track_y(2), METAL1_WIDTH, 620));
        let (a, b) = (candidates(&cell, "A"), candidates(&cell, "B"));
        assert_eq!((a.len(), b.len()), (1, 1));
        assert!(!a[0].fits_beside(&b[0]) && !b[0].fits_beside(&a[0]));
        let error = crate::route::route_pins(&mut cell, &[], &["A", "B"]).unwrap_err().to_string();
        assert_eq!(error, "X: no access point of pin B fits beside the other pins'");
    }

    #[test]
    fn a_pin_without_a_point_is_refused() {
        let mut cell = with_pin();
        cell.add_metal("B", Rect::new(1115, 400, 1275, 3000));
        assert!(candidates(&cell, "A").is_empty());
        let error = crate::route::route_pins(&mut cell, &["A"], &["A"]).unwrap_err().to_string();
        assert_eq!(error, "X: pin A has no point where a Via1 can land");
    }
}
