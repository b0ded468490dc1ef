// Rectangles in nanometres

/// A length in nanometres, the GDS database unit.
pub type Nm = i64;

/// An axis-aligned rectangle, lower left (x0, y0) to upper right (x1, y1).
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    /// A rectangle of the given size centred on (x, y).
    pub fn centred(x: Nm, y: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn centre(&self) -> (Nm, Nm) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    /// Overlap in x and in y; negative where the two are apart.
    fn overlap(&self, other: &Rect) -> (Nm, Nm) {
        (self.x1.min(other.x1) - self.x0.max(other.x0), self.y1.min(other.y1) - self.y0.max(other.y0))
    }

    /// True where the two share area or an edge of some length, so that drawn on one layer
    /// they form one conductor. Corners that only meet at a point do not join.
    pub fn joins(&self, other: &Rect) -> bool {
        let (x, y) = self.overlap(other);
        (x > 0 && y >= 0) || (x >= 0 && y > 0)
    }

    /// True where the two share area.
    pub fn overlaps(&self, other: &Rect) -> bool {
        let (x, y) = self.overlap(other);
        x > 0 && y > 0
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && other.x1 <= self.x1 && self.y0 <= other.y0 && other.y1 <= self.y1
    }

    /// True where the two are apart by less than `space`, measured corner to corner
    /// (euclidean), or touch.
    pub fn closer_than(&self, other: &Rect, space: Nm) -> bool {
        let (x, y) = self.overlap(other);
        let dx = (-x).max(0);
        let dy = (-y).max(0);
        dx * dx + dy * dy < space * space
    }
}

/// Converts nanometres to a decimal string in micrometres, without trailing zeros.
pub fn um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let magnitude = value.unsigned_abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rect_normalises_corners() {
        let r = Rect::new(5, 9, 1, 2);
        assert_eq!((r.x0, r.y0, r.x1, r.y1), (1, 2, 5, 9));
        assert_eq!(r.area(), 28);
    }

    #[test]
    fn shared_edges_join_and_corners_do_not() {
        let a = Rect::new(0, 0, 100, 100);
        assert!(a.joins(&Rect::new(100, 20, 200, 80)));
        assert!(a.joins(&Rect::new(50, 50, 150, 150)));
        assert!(!a.joins(&Rect::new(100, 100, 200, 200)));
        assert!(!a.joins(&Rect::new(101, 0, 200, 100)));
        assert!(!a.overlaps(&Rect::new(100, 20, 200, 80)));
    }

    #[test]
    fn spacing_is_measured_corner_to_corner() {
        let a = Rect::new(0, 0, 100, 100);
        // 180 nm straight across is not closer than 180, 179 is
        assert!(!a.closer_than(&Rect::new(280, 0, 380, 100), 180));
        assert!(a.closer_than(&Rect::new(279, 0, 379, 100), 180));
        // 120 by 130 nm diagonally is 177 nm
        assert!(a.closer_than(&Rect::new(220, 230, 300, 300), 180));
        assert!(!a.closer_than(&Rect::new(220, 240, 300, 300), 180));
        assert!(a.closer_than(&Rect::new(100, 0, 200, 100), 1));
    }

    #[test]
    fn micrometres_print_without_trailing_zeros() {
        assert_eq!(um(5040), "5.04");
        assert_eq!(um(-220), "-0.22");
        assert_eq!(um(2000), "2");
        assert_eq!(um(405), "0.405");
    }
}
