// ----------------------------------------------------------------------------
// layout/guard_ring.rs    p+ guard ring tied to VSS
// ----------------------------------------------------------------------------

use crate::layout::geometry::{Cell, Rect};
use crate::layout::rules::*;

const CONTACT_PITCH: i64 = CNT_A + CNT_B + 20;

pub struct Ring {
    pub inner: Rect,
    pub outer: Rect,
    pub label: Rect,
}

fn sides(inner: Rect, width: i64) -> [Rect; 4] {
    let outer = inner.grown(width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

fn contact_row(cell: &mut Cell, from: i64, to: i64, across: i64, along_x: bool) {
    let usable = to - from;
    if usable < CNT_A {
        return;
    }
    let count = 1 + (usable - CNT_A) / CONTACT_PITCH;
    let span = CNT_A + (count - 1) * CONTACT_PITCH;
    let start = from + (usable - span) / 2 / 5 * 5;
    for index in 0..count {
        let low = start + index * CONTACT_PITCH;
        let rect = if along_x {
            Rect::new(low, across - CNT_A / 2, low + CNT_A, across + CNT_A / 2)
        } else {
            Rect::new(across - CNT_A / 2, low, across + CNT_A / 2, low + CNT_A)
        };
        cell.add(CONT, rect);
    }
}

/// Draws a closed ring of contacted p+ diffusion with Metal1 around `inner`.
pub fn draw(cell: &mut Cell, inner: Rect) -> Ring {
    let outer = inner.grown(RING_WIDTH);
    for side in sides(inner, RING_WIDTH) {
        cell.add(ACTIV, side);
        cell.wire(Metal::Metal1, side);
    }
    for side in sides(inner.grown(-PSD_C), RING_WIDTH + 2 * PSD_C) {
        cell.add(PSD, side);
    }

    // Contacts, kept off the corners
    let half = RING_WIDTH / 2;
    let margin = CNT_C;
    contact_row(cell, outer.x0 + margin, outer.x1 - margin, inner.y0 - half, true);
    contact_row(cell, outer.x0 + margin, outer.x1 - margin, inner.y1 + half, true);
    contact_row(cell, inner.y0 + CNT_B, inner.y1 - CNT_B, inner.x0 - half, false);
    contact_row(cell, inner.y0 + CNT_B, inner.y1 - CNT_B, inner.x1 + half, false);

    let (centre_x, _) = inner.centre();
    Ring {
        inner,
        outer: outer.grown(PSD_C),
        label: Rect::new(centre_x - RING_WIDTH, outer.y0, centre_x + RING_WIDTH, inner.y0),
    }
}
