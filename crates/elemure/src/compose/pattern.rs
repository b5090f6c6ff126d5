//! Common-centroid patterns of unit devices

use crate::device::DeviceError;

/// Most rounds of swaps when the second moments are balanced.
const MAX_ROUNDS: usize = 20;

/// Unit counts of devices with integer ratios, `units` units for each step of ratio, after
/// checking each ratio against 1 and `most` and the step against 1.
pub fn unit_counts(ratios: &[u32], most: u32, units: u32) -> Result<Vec<usize>, DeviceError> {
    if let Some(&ratio) = ratios.iter().find(|&&ratio| ratio == 0 || ratio > most) {
        return Err(DeviceError::OutOfRange {
            parameter: "ratios",
            value: ratio.to_string(),
            range: format!("1 to {most}"),
        });
    }
    if units == 0 {
        return Err(DeviceError::OutOfRange {
            parameter: "units",
            value: "0".into(),
            range: "at least 1 per step of ratio".into(),
        });
    }
    Ok(ratios
        .iter()
        .map(|&ratio| (ratio * units) as usize)
        .collect())
}

/// A grid of unit places, each holding a unit of one device or a dummy, row 0 at the bottom.
///
/// Every unit of a device has a partner at the place mirrored through the grid's centre, so
/// each device's centroid is the centre itself. A device with an odd unit count takes the
/// centre place, which only a grid with an odd number of rows and of columns has.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pattern {
    pub rows: usize,
    pub columns: usize,
    places: Vec<Option<usize>>,
}

impl Pattern {
    /// Spread `counts[device]` units over a grid of `rows` by `columns`, every device about the
    /// centre, the places left over as dummies.
    ///
    /// The places of the grid's first half, in rows from the bottom, are dealt out one at a time
    /// to the device that lags its share most, so that each device's units spread evenly over
    /// the grid; the second half mirrors the first through the centre.
    pub fn common_centroid(
        counts: &[usize],
        rows: usize,
        columns: usize,
    ) -> Result<Pattern, DeviceError> {
        if rows == 0 || columns == 0 {
            return Err(DeviceError::OutOfRange {
                parameter: "rows x columns",
                value: format!("{rows} x {columns}"),
                range: "at least one place".into(),
            });
        }
        if let Some(device) = counts.iter().position(|&count| count == 0) {
            return Err(DeviceError::OutOfRange {
                parameter: "units",
                value: format!("0 for device {device}"),
                range: "at least 1 per device".into(),
            });
        }
        let places = rows * columns;
        let total: usize = counts.iter().sum();
        if total > places {
            return Err(DeviceError::OutOfRange {
                parameter: "units",
                value: total.to_string(),
                range: format!("at most {places}, the places of {rows} x {columns}"),
            });
        }

        // Put the one device with an odd count on the centre place
        let centre =
            (rows % 2 == 1 && columns % 2 == 1).then(|| (rows / 2) * columns + columns / 2);
        let odd: Vec<usize> = (0..counts.len()).filter(|&d| counts[d] % 2 == 1).collect();
        let mut grid = vec![None; places];
        match (odd.as_slice(), centre) {
            ([], _) => {}
            ([device], Some(centre)) => grid[centre] = Some(*device),
            _ => {
                return Err(DeviceError::OutOfRange {
                    parameter: "units",
                    value: format!("odd counts for devices {odd:?}"),
                    range: format!(
                        "even counts, or one odd count on the centre of a grid with odd rows and columns ({rows} x {columns})"
                    ),
                })
            }
        }

        // Deal the first half's places to the device furthest behind its share
        let pairs: Vec<usize> = counts.iter().map(|count| count / 2).collect();
        let half: usize = pairs.iter().sum();
        let mut dealt = vec![0usize; counts.len()];
        let first_half = places / 2;
        let mut place = 0;
        for step in 0..half {
            let behind = |device: usize| {
                pairs[device] as f64 * (step + 1) as f64 / half as f64 - dealt[device] as f64
            };
            let device = (0..counts.len())
                .filter(|&device| dealt[device] < pairs[device])
                .max_by(|&a, &b| behind(a).total_cmp(&behind(b)).then(b.cmp(&a)))
                .expect("a device with pairs left");
            while Some(place) == centre || grid[place].is_some() {
                place += 1;
            }
            debug_assert!(place < first_half);
            grid[place] = Some(device);
            grid[places - 1 - place] = Some(device);
            dealt[device] += 1;
            place += 1;
        }
        let mut pattern = Pattern {
            rows,
            columns,
            places: grid,
        };
        pattern.balance_second_moments();
        Ok(pattern)
    }

    /// Swap the devices of two places of the first half, with their mirror places, wherever
    /// that brings every device's second moments nearer the array's, until no swap helps.
    /// Spare places stay where the dealing left them.
    ///
    /// Dealing alone can line a device up in whole columns, as it does for 1:2 on three
    /// columns, where a gradient of the second order then reaches the ratio in full. The swaps
    /// keep every centroid on the centre. Rounds stop at a fixed count.
    fn balance_second_moments(&mut self) {
        let places = self.places.len();
        let mut best = self.moment_cost();
        for _ in 0..MAX_ROUNDS {
            let mut moved = false;
            for first in 0..places / 2 {
                for second in first + 1..places / 2 {
                    let (a, b) = (self.places[first], self.places[second]);
                    if a == b || a.is_none() || b.is_none() {
                        continue;
                    }
                    self.swap_pairs(first, second);
                    let cost = self.moment_cost();
                    if cost < best - 1e-12 {
                        best = cost;
                        moved = true;
                    } else {
                        self.swap_pairs(first, second);
                    }
                }
            }
            if !moved {
                break;
            }
        }
    }

    fn swap_pairs(&mut self, first: usize, second: usize) {
        let last = self.places.len() - 1;
        self.places.swap(first, second);
        self.places.swap(last - first, last - second);
    }

    /// Sum over the devices of the squared distance of each second moment from the array's.
    fn moment_cost(&self) -> f64 {
        let devices = self
            .places
            .iter()
            .flatten()
            .max()
            .map_or(0, |&last| last + 1);
        let all = self.second_moments_of(|place| place.is_some());
        (0..devices)
            .map(|device| {
                let own = self.second_moments(device);
                (0..3)
                    .map(|axis| (own[axis] - all[axis]).powi(2))
                    .sum::<f64>()
            })
            .sum()
    }

    /// A device's mean of x^2, y^2 and x y about the grid's centre, in places squared.
    pub fn second_moments(&self, device: usize) -> [f64; 3] {
        self.second_moments_of(|place| place == Some(device))
    }

    /// The same mean over every unit of every device.
    pub fn array_second_moments(&self) -> [f64; 3] {
        self.second_moments_of(|place| place.is_some())
    }

    fn second_moments_of(&self, select: impl Fn(Option<usize>) -> bool) -> [f64; 3] {
        let (centre_x, centre_y) = self.centre();
        let mut sums = [0.0; 3];
        let mut count = 0.0;
        for row in 0..self.rows {
            for column in 0..self.columns {
                if select(self.at(row, column)) {
                    let (x, y) = (column as f64 - centre_x, row as f64 - centre_y);
                    sums[0] += x * x;
                    sums[1] += y * y;
                    sums[2] += x * y;
                    count += 1.0;
                }
            }
        }
        sums.map(|sum| sum / count)
    }

    /// The device at a place, or None for a dummy.
    pub fn at(&self, row: usize, column: usize) -> Option<usize> {
        self.places[row * self.columns + column]
    }

    /// How many units a device has.
    pub fn count(&self, device: usize) -> usize {
        self.places
            .iter()
            .filter(|&&place| place == Some(device))
            .count()
    }

    /// A device's centroid as (column, row), in places.
    pub fn centroid(&self, device: usize) -> (f64, f64) {
        let mut sum = (0.0, 0.0);
        for row in 0..self.rows {
            for column in 0..self.columns {
                if self.at(row, column) == Some(device) {
                    sum.0 += column as f64;
                    sum.1 += row as f64;
                }
            }
        }
        let count = self.count(device) as f64;
        (sum.0 / count, sum.1 / count)
    }

    /// The grid's centre as (column, row), in places.
    pub fn centre(&self) -> (f64, f64) {
        (
            (self.columns - 1) as f64 / 2.0,
            (self.rows - 1) as f64 / 2.0,
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(pattern: &Pattern, row: usize) -> String {
        (0..pattern.columns)
            .map(|column| match pattern.at(row, column) {
                Some(device) => char::from(b'A' + device as u8),
                None => '.',
            })
            .collect()
    }

    #[test]
    fn rows_interleave_and_mirror() {
        eprintln!("pattern: one-row patterns");
        let equal = Pattern::common_centroid(&[2, 2, 2], 1, 6).unwrap();
        assert_eq!(row(&equal, 0), "ABCCBA");
        let binary = Pattern::common_centroid(&[1, 2, 4], 1, 7).unwrap();
        assert_eq!(row(&binary, 0), "CBCACBC");
        let pair = Pattern::common_centroid(&[2, 2], 1, 4).unwrap();
        assert_eq!(row(&pair, 0), "ABBA");
        let spare = Pattern::common_centroid(&[2, 2], 1, 6).unwrap();
        assert_eq!(row(&spare, 0), "AB..BA");
    }

    #[test]
    fn every_device_sits_on_the_centre() {
        eprintln!("pattern: centroids and counts");
        for (counts, rows, columns) in [
            (vec![10; 7], 14, 5),
            (vec![10, 20], 6, 5),
            (vec![3, 4, 8], 3, 5),
            (vec![2, 6, 2], 2, 6),
            (vec![1, 2, 4], 1, 7),
        ] {
            let pattern = Pattern::common_centroid(&counts, rows, columns).unwrap();
            let centre = pattern.centre();
            for (device, &count) in counts.iter().enumerate() {
                assert_eq!(pattern.count(device), count, "{counts:?}");
                let (x, y) = pattern.centroid(device);
                assert!(
                    (x - centre.0).abs() < 1e-9 && (y - centre.1).abs() < 1e-9,
                    "{counts:?} device {device} at ({x}, {y})"
                );
            }
        }
    }

    #[test]
    fn second_moments_follow_the_array() {
        eprintln!("pattern: second moments of the mirrors' grids");
        for (counts, rows, columns) in [
            (vec![10; 7], 12, 6),
            (vec![10; 7], 14, 5),
            (vec![10, 20], 10, 3),
        ] {
            let pattern = Pattern::common_centroid(&counts, rows, columns).unwrap();
            let all = pattern.array_second_moments();
            for device in 0..counts.len() {
                let own = pattern.second_moments(device);
                let scale = [
                    all[0] + 1.0,
                    all[1] + 1.0,
                    ((all[0] + 1.0) * (all[1] + 1.0)).sqrt(),
                ];
                for axis in 0..3 {
                    let allowed = 0.1 * scale[axis];
                    assert!(
                        (own[axis] - all[axis]).abs() <= allowed,
                        "{counts:?} on {rows} x {columns}: device {device} axis {axis} {} against {}",
                        own[axis],
                        all[axis]
                    );
                }
            }
        }

        // Deal 1:2 on three columns in whole columns, as dealing alone does, and see it fail
        let columns_only = Pattern {
            rows: 10,
            columns: 3,
            places: (0..30)
                .map(|place| Some(usize::from(place % 3 != 1)))
                .collect(),
        };
        let all = columns_only.array_second_moments();
        let diode = columns_only.second_moments(0);
        assert!((diode[0] - all[0]).abs() > 0.1 * (all[0] + 1.0));
    }

    #[test]
    fn units_spread_over_the_grid() {
        eprintln!("pattern: spread of a seven-device grid");
        let pattern = Pattern::common_centroid(&[10; 7], 14, 5).unwrap();

        // Keep every device in at least six of the fourteen rows; balancing the second moments
        // groups some units in pairs of rows
        for device in 0..7 {
            let rows = (0..14)
                .filter(|&row| (0..5).any(|column| pattern.at(row, column) == Some(device)))
                .count();
            assert!(rows >= 6, "device {device} in {rows} rows");
        }
    }

    #[test]
    fn bad_grids_name_the_parameter() {
        eprintln!("pattern: errors just past each end");
        let full = Pattern::common_centroid(&[2, 2], 1, 4);
        assert!(full.is_ok());
        let over = Pattern::common_centroid(&[2, 2, 2], 1, 4)
            .unwrap_err()
            .to_string();
        assert!(over.contains("parameter units = 6"), "{over}");
        let zero = Pattern::common_centroid(&[2, 0], 1, 4)
            .unwrap_err()
            .to_string();
        assert!(zero.contains("parameter units = 0"), "{zero}");
        let empty = Pattern::common_centroid(&[2], 0, 4)
            .unwrap_err()
            .to_string();
        assert!(empty.contains("parameter rows x columns"), "{empty}");

        // Refuse an odd count where the grid has no centre place, and two odd counts anywhere
        let no_centre = Pattern::common_centroid(&[1, 2], 1, 4)
            .unwrap_err()
            .to_string();
        assert!(
            no_centre.contains("odd counts for devices [0]"),
            "{no_centre}"
        );
        let two_odd = Pattern::common_centroid(&[1, 3], 1, 5)
            .unwrap_err()
            .to_string();
        assert!(
            two_odd.contains("odd counts for devices [0, 1]"),
            "{two_odd}"
        );
    }
}
