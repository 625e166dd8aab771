// ----------------------------------------------------------------------------
// layout/rules.rs    SG13G2 layers and design rule values
// ----------------------------------------------------------------------------
//
// Values are in nanometres and carry the rule names of the SG13G2 layout
// rules. Where the router keeps more than the minimum, the margin is named.

// ============================================================================
// Layers
// ============================================================================

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Layer {
    pub number:   i16,
    pub datatype: i16,
}

const fn layer(number: i16, datatype: i16) -> Layer {
    Layer { number, datatype }
}

pub const ACTIV:  Layer = layer(1, 0);
pub const CONT:   Layer = layer(6, 0);
pub const PSD:    Layer = layer(14, 0);
pub const VIA1:   Layer = layer(19, 0);
pub const VIA2:   Layer = layer(29, 0);
pub const VIA3:   Layer = layer(49, 0);

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Metal {
    Metal1,
    Metal2,
    Metal3,
    Metal4,
}

impl Metal {
    pub const ALL: [Metal; 4] = [Metal::Metal1, Metal::Metal2, Metal::Metal3, Metal::Metal4];

    pub fn drawing(self) -> Layer {
        match self {
            Metal::Metal1 => layer(8, 0),
            Metal::Metal2 => layer(10, 0),
            Metal::Metal3 => layer(30, 0),
            Metal::Metal4 => layer(50, 0),
        }
    }

    pub fn pin(self) -> Layer {
        Layer { datatype: 2, ..self.drawing() }
    }

    pub fn text(self) -> Layer {
        Layer { datatype: 25, ..self.drawing() }
    }

    pub fn lef_name(self) -> &'static str {
        match self {
            Metal::Metal1 => "Metal1",
            Metal::Metal2 => "Metal2",
            Metal::Metal3 => "Metal3",
            Metal::Metal4 => "Metal4",
        }
    }

    /// The via layer that joins this metal to the one above.
    pub fn via_up(self) -> Option<Layer> {
        match self {
            Metal::Metal1 => Some(VIA1),
            Metal::Metal2 => Some(VIA2),
            Metal::Metal3 => Some(VIA3),
            Metal::Metal4 => None,
        }
    }
}

pub const GRID: i64 = 5;         // manufacturing grid

// ============================================================================
// Front end
// ============================================================================

pub const ACT_A:  i64 = 150;   // Activ width
pub const ACT_B:  i64 = 210;   // Activ space
pub const CNT_A:  i64 = 160;   // Cont size
pub const CNT_B:  i64 = 180;   // Cont space
pub const CNT_C:  i64 = 70;    // Activ enclosure of Cont
pub const PSD_C:  i64 = 180;   // pSD enclosure of p+ Activ

// ============================================================================
// Metals and vias
// ============================================================================

pub const M1_A:   i64 = 160;   // Metal1 width
pub const M1_B:   i64 = 180;   // Metal1 space
pub const M1_E:   i64 = 220;   // Metal1 space beside a line over 0.3 um wide
pub const MN_A:   i64 = 200;   // Metal2 to Metal4 width
pub const MN_B:   i64 = 210;   // Metal2 to Metal4 space
pub const MN_D:   i64 = 144_000; // Metal2 to Metal4 area, in nm2 per 1000
pub const VN_A:   i64 = 190;   // Via1 to Via3 size
pub const VN_B:   i64 = 220;   // Via1 to Via3 space
pub const VN_C:   i64 = 10;    // metal enclosure of a via, all sides (V1.c, the larger)
pub const VN_C1:  i64 = 50;    // metal end enclosure of a via (V1.c1, Vn.c1)

// ============================================================================
// Router choices
// ============================================================================

pub const WIRE:         i64 = 300;   // routing width, at the limit of the narrow-metal space rule
pub const TRACK_PITCH:  i64 = 700;   // horizontal track pitch on Metal2
pub const PAD_LENGTH:   i64 = 800;   // via landing pad, long enough for the area rules
pub const RING_WIDTH:   i64 = 600;   // guard ring Activ and Metal1 width
pub const RING_CLEAR:   i64 = 1000;  // guard ring distance from any device cell

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn router_choices_hold_the_rules() {
        assert!(WIRE >= MN_A && WIRE >= M1_A);
        assert!(TRACK_PITCH - WIRE >= MN_B);
        assert!(PAD_LENGTH * MN_A >= MN_D);
        assert!(WIRE - VN_A >= 2 * VN_C);
        assert!(RING_WIDTH >= CNT_A + 2 * CNT_C && RING_WIDTH >= ACT_A);
        assert!(RING_CLEAR >= ACT_B && RING_CLEAR >= M1_E && RING_CLEAR >= PSD_C);
    }
}
