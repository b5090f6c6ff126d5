//! Integer geometry on the manufacturing grid

use std::fmt;

/// Coordinates and lengths in nanometres.
pub type Nm = i64;

/// Manufacturing grid of SG13G2 in nanometres.
pub const GRID: Nm = 5;

/// A length in nanometres, given in micrometres or nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Length(Nm);

impl Length {
    pub const fn nm(value: Nm) -> Self {
        Length(value)
    }

    /// Round a value in micrometres to the nearest nanometre.
    pub fn um(value: f64) -> Self {
        Length((value * 1000.0).round() as Nm)
    }

    pub fn as_nm(self) -> Nm {
        self.0
    }

    pub fn as_um(self) -> f64 {
        self.0 as f64 / 1000.0
    }

    pub fn on_grid(self) -> bool {
        self.0 % GRID == 0
    }
}

impl fmt::Display for Length {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} um", format_um(self.0))
    }
}

/// Print nanometres as micrometres without trailing zeros.
pub fn format_um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let magnitude = value.abs();
    let whole = magnitude / 1000;
    let fraction = magnitude % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let digits = format!("{fraction:03}");
        format!("{sign}{whole}.{}", digits.trim_end_matches('0'))
    }
}

/// Round up to the grid.
pub fn snap_up(value: Nm) -> Nm {
    let rest = value.rem_euclid(GRID);
    if rest == 0 {
        value
    } else {
        value + GRID - rest
    }
}

/// Round down to the grid.
pub fn snap_down(value: Nm) -> Nm {
    value - value.rem_euclid(GRID)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Default)]
pub struct Point {
    pub x: Nm,
    pub y: Nm,
}

impl Point {
    pub const fn new(x: Nm, y: Nm) -> Self {
        Point { x, y }
    }
}

/// An axis-parallel rectangle with x0 <= x1 and y0 <= y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Self {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// A rectangle of the given size centred on a point.
    pub fn centred(centre: Point, width: Nm, height: Nm) -> Self {
        let x0 = centre.x - width / 2;
        let y0 = centre.y - height / 2;
        Rect::new(x0, y0, x0 + width, y0 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    pub fn centre(&self) -> Point {
        Point::new((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        self.grow_xy(by, by)
    }

    pub fn grow_xy(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    /// True where the two share an edge or a corner, or overlap.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    /// The common part of two rectangles, if it has an area.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let x0 = self.x0.max(other.x0);
        let y0 = self.y0.max(other.y0);
        let x1 = self.x1.min(other.x1);
        let y1 = self.y1.min(other.y1);
        (x0 < x1 && y0 < y1).then_some(Rect { x0, y0, x1, y1 })
    }

    /// What is left of this rectangle outside a hole: at most four rectangles, bands below and
    /// above the hole, then pieces left and right of it.
    pub fn subtract(&self, hole: &Rect) -> Vec<Rect> {
        let Some(cut) = self.intersection(hole) else {
            return vec![*self];
        };
        let pieces = [
            Rect::new(self.x0, self.y0, self.x1, cut.y0),
            Rect::new(self.x0, cut.y1, self.x1, self.y1),
            Rect::new(self.x0, cut.y0, cut.x0, cut.y1),
            Rect::new(cut.x1, cut.y0, self.x1, cut.y1),
        ];
        pieces
            .into_iter()
            .filter(|piece| piece.width() > 0 && piece.height() > 0)
            .collect()
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && self.x1 >= other.x1 && self.y1 >= other.y1
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|value| value.rem_euclid(GRID) == 0)
    }
}

/// Bounding box of a set of rectangles.
pub fn bounding_box<'a>(rects: impl IntoIterator<Item = &'a Rect>) -> Option<Rect> {
    rects.into_iter().fold(None, |acc, rect| match acc {
        None => Some(*rect),
        Some(bound) => Some(bound.union(rect)),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_round_and_print() {
        eprintln!("geom: lengths");
        assert_eq!(Length::um(0.3).as_nm(), 300);
        assert_eq!(Length::um(4.0).to_string(), "4 um");
        assert_eq!(format_um(-2530), "-2.53");
        assert!(Length::um(0.3).on_grid());
        assert!(!Length::nm(302).on_grid());
    }

    #[test]
    fn snapping_goes_the_right_way() {
        eprintln!("geom: snapping");
        assert_eq!(snap_up(301), 305);
        assert_eq!(snap_down(304), 300);
        assert_eq!(snap_up(-3), 0);
        assert_eq!(snap_down(-3), -5);
    }

    #[test]
    fn rectangles_normalise_and_combine() {
        eprintln!("geom: rectangles");
        let rect = Rect::new(10, 20, 0, 0);
        assert_eq!((rect.x0, rect.y0, rect.x1, rect.y1), (0, 0, 10, 20));
        assert_eq!(rect.grow(5), Rect::new(-5, -5, 15, 25));
        let other = Rect::new(30, 30, 40, 40);
        assert!(!rect.overlaps(&other));
        assert_eq!(rect.union(&other), Rect::new(0, 0, 40, 40));
        assert_eq!(
            bounding_box([rect, other].iter()),
            Some(Rect::new(0, 0, 40, 40))
        );
    }

    #[test]
    fn subtraction_leaves_the_rest() {
        eprintln!("geom: subtraction");
        let plate = Rect::new(0, 0, 100, 100);

        // Cut a hole in the middle: four pieces whose areas add up
        let pieces = plate.subtract(&Rect::new(40, 40, 60, 60));
        assert_eq!(pieces.len(), 4);
        let area: i128 = pieces.iter().map(Rect::area).sum();
        assert_eq!(area, 100 * 100 - 20 * 20);
        assert!(pieces
            .iter()
            .all(|piece| !piece.overlaps(&Rect::new(40, 40, 60, 60))));

        // Cut across one edge, then miss, then cover
        assert_eq!(
            plate.subtract(&Rect::new(-10, -10, 110, 30)),
            vec![Rect::new(0, 30, 100, 100)]
        );
        assert_eq!(plate.subtract(&Rect::new(100, 0, 120, 10)), vec![plate]);
        assert!(plate.subtract(&plate.grow(5)).is_empty());
        assert!(plate.touches(&Rect::new(100, 100, 120, 120)));
        assert_eq!(plate.intersection(&Rect::new(100, 0, 120, 10)), None);
    }
}
