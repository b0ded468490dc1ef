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
    fn micrometres_print_without_trailing_zeros() {
        assert_eq!(um(5040), "5.04");
        assert_eq!(um(-220), "-0.22");
        assert_eq!(um(2000), "2");
        assert_eq!(um(405), "0.405");
    }
}
