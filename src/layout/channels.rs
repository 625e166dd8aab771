// ----------------------------------------------------------------------------
// layout/channels.rs    Metal2 channel tracks and Metal3 trunks
// ----------------------------------------------------------------------------

use crate::layout::rules::*;

/// The grid point at or above a value.
fn on_grid_above(value: i64) -> i64 {
    -(-value).div_euclid(GRID) * GRID
}

// ============================================================================
// Stubs
// ============================================================================

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Side {
    Bottom,
    Top,
}

/// Where a Metal1 stub leaves a terminal for the channel on one side of its row.
#[derive(Clone, Debug, PartialEq)]
pub struct Access {
    pub net:  String,
    pub x:    i64,
    pub y:    i64,
    pub side: Side,
}

/// Refuses stubs of different nets closer than the Metal1 space allows.
pub fn check_stubs(access: &[Access]) -> Result<(), String> {
    let mut sorted: Vec<&Access> = access.iter().collect();
    sorted.sort_by_key(|stub| stub.x);
    for pair in sorted.windows(2) {
        if pair[0].net != pair[1].net && pair[1].x - pair[0].x < WIRE + M1_E {
            return Err(format!("stubs of {} and {} at x = {} and {} nm are too close", pair[0].net, pair[1].net, pair[0].x, pair[1].x));
        }
    }
    Ok(())
}

// ============================================================================
// Tracks
// ============================================================================

/// A net's run along one channel, over its stubs and its trunk, on one track.
#[derive(Clone, Debug, PartialEq)]
pub struct Segment {
    pub net:   String,
    pub x0:    i64,
    pub x1:    i64,
    pub track: usize,
}

impl Segment {
    /// A run over the given points, no shorter than the area rule allows.
    pub fn over(net: &str, points: &[i64]) -> Segment {
        let low  = points.iter().copied().min().unwrap_or(0);
        let high = points.iter().copied().max().unwrap_or(0);
        let short = (SHORTEST - (high - low)).max(0);
        let grow = on_grid_above(short / 2);
        Segment { net: net.to_string(), x0: low - grow, x1: high + grow, track: 0 }
    }
}

/// Gives each segment, leftmost first, the track nearest the row that no overlapping segment holds.
pub fn assign_tracks(segments: &mut [Segment]) -> usize {
    segments.sort_by(|a, b| (a.x0, a.x1, &a.net).cmp(&(b.x0, b.x1, &b.net)));
    let mut ends: Vec<i64> = Vec::new();
    for segment in segments.iter_mut() {
        let free = ends.iter().position(|end| *end + WIRE + MN_B <= segment.x0);
        let track = match free {
            Some(track) => track,
            None        => { ends.push(i64::MIN); ends.len() - 1 }
        };
        ends[track] = segment.x1;
        segment.track = track;
    }
    ends.len()
}

// ============================================================================
// Trunks
// ============================================================================

/// A vertical Metal3 run that joins a net's places, from level `low` to level `high`.
#[derive(Clone, Debug, PartialEq)]
pub struct Trunk {
    pub net:       String,
    pub low:       usize,
    pub high:      usize,
    pub preferred: i64,
    pub pinned:    bool,
    pub x:         i64,
}

impl Trunk {
    fn shares_levels(&self, other: &Trunk) -> bool {
        self.low <= other.high && other.low <= self.high
    }
}

/// Columns on the track pitch from x0 to x1: pinned trunks keep their place, the others,
/// longest first, take the free column nearest their preference. Trunks that share a level
/// stay a pitch apart.
pub fn assign_columns(trunks: &mut [Trunk], x0: i64, x1: i64) -> Result<(), String> {
    let mut order: Vec<usize> = (0..trunks.len()).collect();
    order.sort_by(|a, b| {
        let (a, b) = (&trunks[*a], &trunks[*b]);
        (!a.pinned, b.high - b.low, &a.net).cmp(&(!b.pinned, a.high - a.low, &b.net))
    });
    let start = on_grid_above(x0);
    let columns = ((x1 - start) / TRACK_PITCH).max(0);
    let mut placed: Vec<usize> = Vec::new();
    for index in order {
        let clear = |x: i64, placed: &[usize], trunks: &[Trunk]| {
            placed.iter().all(|other| !trunks[*other].shares_levels(&trunks[index]) || (trunks[*other].x - x).abs() >= TRACK_PITCH)
        };
        if trunks[index].pinned {
            if !clear(trunks[index].x, &placed, trunks) {
                return Err(format!("the pinned trunk of {} is within a pitch of another", trunks[index].net));
            }
        } else {
            let preferred = trunks[index].preferred;
            let mut candidates: Vec<i64> = (0..=columns).map(|column| start + column * TRACK_PITCH).collect();
            candidates.sort_by_key(|x| ((x - preferred).abs(), *x));
            let x = candidates.into_iter().find(|x| clear(*x, &placed, trunks))
                .ok_or_else(|| format!("no free column for the trunk of {}", trunks[index].net))?;
            trunks[index].x = x;
        }
        placed.push(index);
    }
    Ok(())
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    fn segment(net: &str, x0: i64, x1: i64) -> Segment {
        Segment { net: net.to_string(), x0, x1, track: 0 }
    }

    fn tracks_of(mut segments: Vec<Segment>) -> BTreeMap<String, usize> {
        let count = assign_tracks(&mut segments);
        let tracks: BTreeMap<String, usize> = segments.iter().map(|segment| (segment.net.clone(), segment.track)).collect();
        assert!(tracks.values().all(|track| *track < count));
        tracks
    }

    fn trunk(net: &str, low: usize, high: usize, preferred: i64) -> Trunk {
        Trunk { net: net.to_string(), low, high, preferred, pinned: false, x: 0 }
    }

    fn columns_of(mut trunks: Vec<Trunk>) -> BTreeMap<String, i64> {
        assign_columns(&mut trunks, 0, 10_000).expect("columns");
        trunks.iter().map(|trunk| (trunk.net.clone(), trunk.x)).collect()
    }

    #[test]
    fn overlapping_segments_take_separate_tracks_in_either_order() {
        let forward = tracks_of(vec![segment("a", 0, 5_000), segment("b", 4_000, 9_000)]);
        let reverse = tracks_of(vec![segment("b", 4_000, 9_000), segment("a", 0, 5_000)]);
        assert_ne!(forward["a"], forward["b"]);
        assert_eq!(forward, reverse);
    }

    #[test]
    fn segments_share_a_track_only_beyond_the_space_rule() {
        let apart = tracks_of(vec![segment("a", 0, 1_000), segment("b", 1_000 + WIRE + MN_B, 2_000)]);
        assert_eq!(apart["a"], apart["b"]);
        let close = tracks_of(vec![segment("a", 0, 1_000), segment("b", 1_000 + WIRE + MN_B - 5, 2_000)]);
        assert_ne!(close["a"], close["b"]);
    }

    #[test]
    fn a_single_stub_still_meets_the_area_rule() {
        let single = Segment::over("a", &[1_000]);
        assert!((single.x1 - single.x0 + WIRE) * WIRE >= MN_D);
        assert_eq!(single.x0 % GRID, 0);
        let long = Segment::over("a", &[0, 4_000]);
        assert_eq!((long.x0, long.x1), (0, 4_000));
    }

    #[test]
    fn stubs_of_two_nets_closer_than_the_space_rule_fail() {
        let stub = |net: &str, x: i64| Access { net: net.to_string(), x, y: 0, side: Side::Top };
        assert!(check_stubs(&[stub("a", 0), stub("b", WIRE + M1_E)]).is_ok());
        assert!(check_stubs(&[stub("b", WIRE + M1_E - 5), stub("a", 0)]).is_err());
        assert!(check_stubs(&[stub("a", 0), stub("a", 10)]).is_ok());
    }

    #[test]
    fn trunks_over_shared_levels_keep_a_pitch_in_either_order() {
        let forward = columns_of(vec![trunk("a", 0, 3, 2_000), trunk("b", 2, 5, 2_000)]);
        let reverse = columns_of(vec![trunk("b", 2, 5, 2_000), trunk("a", 0, 3, 2_000)]);
        assert_eq!(forward, reverse);
        assert!((forward["a"] - forward["b"]).abs() >= TRACK_PITCH);
    }

    #[test]
    fn trunks_over_separate_levels_share_a_column() {
        let columns = columns_of(vec![trunk("a", 0, 2, 2_100), trunk("b", 3, 5, 2_100)]);
        assert_eq!(columns["a"], columns["b"]);
    }

    #[test]
    fn a_pinned_trunk_keeps_its_place_and_a_clash_fails() {
        let mut trunks = vec![trunk("a", 0, 3, 700), Trunk { pinned: true, x: 700, ..trunk("b", 0, 3, 700) }];
        assign_columns(&mut trunks, 0, 10_000).expect("columns");
        assert_eq!(trunks[1].x, 700);
        assert_ne!(trunks[0].x, 700);
        let mut clash = vec![Trunk { pinned: true, x: 700, ..trunk("a", 0, 3, 0) }, Trunk { pinned: true, x: 1_000, ..trunk("b", 1, 2, 0) }];
        assert!(assign_columns(&mut clash, 0, 10_000).is_err());
    }

    #[test]
    fn trunks_beyond_the_columns_fail() {
        let mut trunks = vec![trunk("a", 0, 1, 0), trunk("b", 0, 1, 0)];
        assert!(assign_columns(&mut trunks, 0, 500).is_err());
    }
}
