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
pub const GATPOLY: Layer = layer(5, 0);
pub const CONT:   Layer = layer(6, 0);
pub const PSD:    Layer = layer(14, 0);
pub const VIA1:   Layer = layer(19, 0);
pub const VIA2:   Layer = layer(29, 0);
pub const NWELL:  Layer = layer(31, 0);
pub const TGO:    Layer = layer(44, 0);
pub const VIA3:   Layer = layer(49, 0);
pub const VIA4:   Layer = layer(66, 0);

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Metal {
    Metal1,
    Metal2,
    Metal3,
    Metal4,
    Metal5,
}

impl Metal {
    pub const ALL: [Metal; 5] = [Metal::Metal1, Metal::Metal2, Metal::Metal3, Metal::Metal4, Metal::Metal5];

    pub fn drawing(self) -> Layer {
        match self {
            Metal::Metal1 => layer(8, 0),
            Metal::Metal2 => layer(10, 0),
            Metal::Metal3 => layer(30, 0),
            Metal::Metal4 => layer(50, 0),
            Metal::Metal5 => layer(67, 0),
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
            Metal::Metal5 => "Metal5",
        }
    }

    /// The via layer that joins this metal to the one above.
    pub fn via_up(self) -> Option<Layer> {
        match self {
            Metal::Metal1 => Some(VIA1),
            Metal::Metal2 => Some(VIA2),
            Metal::Metal3 => Some(VIA3),
            Metal::Metal4 => Some(VIA4),
            Metal::Metal5 => None,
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
pub const PSD_B:  i64 = 310;   // pSD space
pub const PSD_C1: i64 = 30;    // pSD enclosure of p+ Activ in PWell
pub const ACT_D:  i64 = 122_000; // Activ area, in nm2
pub const NW_C1:  i64 = 620;   // NWell enclosure of Activ inside ThickGateOx (NW.c1, NW.e1)
pub const NW_B1:  i64 = 1_800; // PWell width between NWell regions of different nets
pub const TGO_C:  i64 = 340;   // ThickGateOx extension over GatPoly
pub const TGO_E:  i64 = 860;   // ThickGateOx space
pub const GAT_C:  i64 = 180;   // GatPoly extension over Activ (end cap)
pub const CNT_D:  i64 = 70;    // GatPoly enclosure of Cont
pub const CNT_E:  i64 = 140;   // Cont on GatPoly space to Activ
pub const LU_B:   i64 = 20_000; // largest distance from Activ to its well tie

// ============================================================================
// Metals and vias
// ============================================================================

pub const M1_A:   i64 = 160;   // Metal1 width
pub const M1_B:   i64 = 180;   // Metal1 space
pub const M1_D:   i64 = 90_000; // Metal1 area, in nm2
pub const M1_E:   i64 = 220;   // Metal1 space beside a line over 0.3 um wide
pub const MN_A:   i64 = 200;   // Metal2 to Metal5 width
pub const MN_B:   i64 = 210;   // Metal2 to Metal5 space
pub const MN_E:   i64 = 240;   // Metal2 to Metal5 space beside a line over 0.39 um wide
pub const MN_D:   i64 = 144_000; // Metal2 to Metal5 area, in nm2
pub const VN_A:   i64 = 190;   // Via1 to Via4 size
pub const VN_B:   i64 = 220;   // Via1 to Via4 space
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
pub const UNIT_GAP:     i64 = 700;   // MOS diffusion to diffusion, keeps the pmos pSD apart (pSD.b)
pub const RESISTOR_GAP: i64 = 420;   // rppd outline to outline (Sal.b)
pub const TIE_WIDTH:    i64 = 300;   // well tie diffusion across one contact column
pub const TIE_HEIGHT:   i64 = 1000;  // shortest well tie, above the Activ area rule
pub const TIE_SPAN:     i64 = 2 * LU_B - 2000; // tie to tie, so every diffusion lies within LU_B of one
pub const GATE_DROP:    i64 = 300;   // diffusion to the gate contact, clear of the source pad (M1.b)
pub const GATE_PAD:     i64 = 300;   // gate contact pad on GatPoly and Metal1, at the Metal1 area rule
pub const TRACK_OFFSET: i64 = 600;   // pin edge to the first track centre
pub const BLOCK_GAP:    i64 = 2000;  // between stacked rows, over the well rules (NW.b1, TGO.e)
pub const SHORTEST:     i64 = 500;   // shortest track, above the Metal2 area rule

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
        assert!(UNIT_GAP - 2 * PSD_C >= PSD_B && UNIT_GAP >= ACT_B && UNIT_GAP >= M1_E);
        assert!(TIE_WIDTH >= CNT_A + 2 * CNT_C && TIE_WIDTH * TIE_HEIGHT >= ACT_D);
        assert!(GATE_DROP >= CNT_E && GATE_DROP - (GATE_PAD - CNT_A) / 2 >= M1_B);
        assert!(GATE_PAD >= CNT_A + 2 * CNT_D && GATE_PAD * GATE_PAD >= M1_D);
        assert!(BLOCK_GAP >= NW_B1 && BLOCK_GAP >= TGO_E);
        assert!((SHORTEST + WIRE) * WIRE >= MN_D);
    }
}
