// ----------------------------------------------------------------------------
// sizing/equations.rs    Loop, slew, mismatch and dropout equations
// ----------------------------------------------------------------------------

use std::f64::consts::PI;

use super::kit::{thermal_voltage, MOS_DIMENSION, NPN_AREA};

// ============================================================================
// Loop
// ============================================================================

/// Small-signal model of the loop broken at SENSE, in SI units. Node G
/// carries R_G and C_G, VOUT carries R_out and C_out, Cc joins them, and
/// the first stage and the stage 2 mirror add one pole each.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LoopModel {
    pub transconductance: f64,
    pub gate_resistance:  f64,
    pub gate_capacitance: f64,
    pub miller:           f64,
    pub pass_gm:          f64,
    pub output_resistance: f64,
    pub output_capacitance: f64,
    pub feedback:         f64,
    pub stage_pole:       f64,
    pub mirror_pole:      f64,
}

/// Gain, crossing and margin of one loop
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct LoopFigures {
    pub dc_gain_db:  f64,
    pub ugf:         f64,
    pub phase_margin: f64,
    pub output_pole: f64,
    pub zero:        f64,
}

impl LoopModel {
    /// Magnitude and phase lag in degrees of the loop gain at a frequency
    pub fn response(&self, frequency: f64) -> (f64, f64) {
        let omega = 2.0 * PI * frequency;
        let (r1, c1, r2, c2, cc) = (
            self.gate_resistance,
            self.gate_capacitance,
            self.output_resistance,
            self.output_capacitance,
            self.miller,
        );
        let dc = self.dc_gain();
        let a = r1 * (c1 + cc) + r2 * (c2 + cc) + self.pass_gm * r1 * r2 * cc;
        let b = r1 * r2 * (c1 * c2 + cc * (c1 + c2));
        let real = 1.0 - b * omega * omega;
        let imaginary = a * omega;
        let zero = omega * cc / self.pass_gm;
        let stage = omega / (2.0 * PI * self.stage_pole);
        let mirror = omega / (2.0 * PI * self.mirror_pole);
        let magnitude = dc * (1.0 + zero * zero).sqrt()
            / ((real * real + imaginary * imaginary).sqrt() * (1.0 + stage * stage).sqrt() * (1.0 + mirror * mirror).sqrt());

        // A right-half-plane zero lags like a pole.
        let lag = imaginary.atan2(real) + zero.atan() + stage.atan() + mirror.atan();
        (magnitude, lag.to_degrees())
    }

    pub fn dc_gain(&self) -> f64 {
        self.feedback * self.transconductance * self.gate_resistance * self.pass_gm * self.output_resistance
    }

    /// The output pole after pole splitting
    pub fn output_pole(&self) -> f64 {
        let c = self.output_capacitance + self.gate_capacitance * (1.0 + self.output_capacitance / self.miller);
        self.pass_gm / (2.0 * PI * c)
    }

    pub fn figures(&self) -> Option<LoopFigures> {
        let (mut low, mut high) = (1e-3_f64, 1e10_f64);
        if self.response(low).0 <= 1.0 || self.response(high).0 >= 1.0 {
            return None;
        }
        for _ in 0..200 {
            let middle = (low * high).sqrt();
            if self.response(middle).0 > 1.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        let ugf = (low * high).sqrt();
        Some(LoopFigures {
            dc_gain_db:   20.0 * self.dc_gain().log10(),
            ugf,
            phase_margin: 180.0 - self.response(ugf).1,
            output_pole:  self.output_pole(),
            zero:         self.pass_gm / (2.0 * PI * self.miller),
        })
    }
}

/// Unity-gain frequency of the Miller loop well above the dominant pole
pub fn miller_ugf(transconductance: f64, feedback: f64, miller: f64) -> f64 {
    transconductance * feedback / (2.0 * PI * miller)
}

// ============================================================================
// Supply rejection
// ============================================================================

/// |VOUT/VIN| in dB above the loop's crossing, where Cc ties G to VOUT and
/// C_GS ties G to VIN, so the pass device acts as a diode from VIN.
pub fn psrr_db(frequency: f64, pass_gm: f64, pass_gds: f64, load_conductance: f64, output_capacitance: f64, miller: f64, gate_to_supply: f64, gate_to_ground: f64) -> f64 {
    let total = miller + gate_to_supply + gate_to_ground;
    let follows_output = miller / total;
    let follows_supply = gate_to_supply / total;
    let omega = 2.0 * PI * frequency;
    let numerator = pass_gm * (1.0 - follows_supply) + pass_gds;
    let real = load_conductance + pass_gds + pass_gm * follows_output;
    let imaginary = omega * output_capacitance;
    20.0 * (numerator / (real * real + imaginary * imaginary).sqrt()).log10()
}

// ============================================================================
// Slew and start-up
// ============================================================================

/// Time to slew Cc and C_G while G falls by `gate_swing` and VOUT rises by
/// `output_rise`, at a stage 2 current
pub fn slew_time(miller: f64, gate_capacitance: f64, gate_swing: f64, output_rise: f64, current: f64) -> f64 {
    (miller * (gate_swing + output_rise) + gate_capacitance * gate_swing) / current
}

/// Time for a first-order loop at a crossing frequency to close the last
/// part of a step from `from` to `to` of its size
pub fn settle_time(ugf: f64, from: f64, to: f64) -> f64 {
    (from / to).ln() / (2.0 * PI * ugf)
}

/// Time to charge a capacitance through a swing at a current
pub fn charge_time(capacitance: f64, swing: f64, current: f64) -> f64 {
    capacitance * swing / current
}

/// Time for the bandgap amplifier's tail, a copy of the branch current, to
/// slew the mirror gates from the release at `fraction` of the branch current
/// to the full current. The gate moves by dI/gm + Rs·dI while the tail
/// carries `tail` times the branch's fraction, with gm/ID held at its value
/// at full current; `drop` is I·Rs at full current.
pub fn release_slew_time(capacitance: f64, gm_id: f64, tail: f64, fraction: f64, drop: f64) -> f64 {
    capacitance / (gm_id * tail) * (1.0 / fraction - 1.0) + capacitance * drop / tail * (1.0 / fraction).ln()
}

/// Fraction of the operating branch current at which the start-up lets go.
/// The replica copies Q1, which takes the branch less VBE/R1, and it must
/// reach `share` of its operating share while the comparison copy follows
/// the branch. `vbe` gives VBE of Q1 at a pair current; the search runs
/// from `low` to the operating pair current.
pub fn release_fraction(share: f64, pair: f64, branch: f64, r1: f64, vbe: impl Fn(f64) -> f64, low: f64) -> Option<f64> {
    let excess = |current: f64| current / pair - share * (current + vbe(current) / r1) / branch;
    if !(excess(low) < 0.0 && excess(pair) > 0.0) {
        return None;
    }
    let (mut below, mut above) = (low.ln(), pair.ln());
    for _ in 0..100 {
        let middle = 0.5 * (below + above);
        if excess(middle.exp()) < 0.0 {
            below = middle;
        } else {
            above = middle;
        }
    }
    let current = (0.5 * (below + above)).exp();
    Some((current + vbe(current) / r1) / branch)
}

/// VOUT dip or rise while G must move by `gate_swing` in an edge. Cc
/// couples the output's move into G and the transient path adds its
/// charge; the output never moves less than the path's threshold.
pub fn edge_excursion(gate_swing: f64, miller: f64, gate_capacitance: f64, path_current: f64, edge: f64, threshold: f64) -> f64 {
    let needed = gate_swing * (miller + gate_capacitance) - path_current * edge;
    (needed / miller).max(threshold)
}

// ============================================================================
// Offset and mismatch
// ============================================================================

/// σ of the VGS difference of a matched pair: the VT term, and the current
/// factor term with the kit's fixed width and length spreads
pub fn pair_sigma(vt_coefficient: f64, beta_coefficient: f64, gm_id: f64, width: f64, length: f64) -> f64 {
    let area = (width * length * 1e12).sqrt();
    let vt = vt_coefficient / area;
    let factor = beta_coefficient / area;
    let beta = (factor * factor + (MOS_DIMENSION / length).powi(2) + (MOS_DIMENSION / width).powi(2)).sqrt() / gm_id;
    2f64.sqrt() * (vt * vt + beta * beta).sqrt()
}

/// Relative σ of the current ratio of a matched mirror pair
pub fn mirror_sigma(vt_coefficient: f64, beta_coefficient: f64, gm_id: f64, width: f64, length: f64) -> f64 {
    gm_id * pair_sigma(vt_coefficient, beta_coefficient, gm_id, width, length)
}

/// Relative σ of a degenerated mirror's current: the VT term over
/// 1 + gm·Rs, and the relative σ of Rs against its partner at
/// gm·Rs/(1 + gm·Rs)
pub fn degenerated_sigma(mirror: f64, resistor: f64, gm_rs: f64) -> (f64, f64) {
    (mirror / (1.0 + gm_rs), resistor * gm_rs / (1.0 + gm_rs))
}

/// VOUT σ from the net rest current into G, which the error amplifier
/// supplies through gm1·B and the divider
pub fn rest_sigma(sink: f64, source: f64, transconductance: f64, feedback: f64) -> f64 {
    combined(&[sink, source]) / (transconductance * feedback)
}

/// σ of ΔVBE of N units against 8N, each with its own emitter area σ
pub fn npn_pair_sigma(units: u32, celsius: f64) -> f64 {
    let n = units as f64;
    thermal_voltage(celsius) * NPN_AREA * (1.0 / n + 1.0 / (8.0 * n)).sqrt()
}

/// Root sum of squares
pub fn combined(terms: &[f64]) -> f64 {
    terms.iter().map(|term| term * term).sum::<f64>().sqrt()
}

// ============================================================================
// Headroom
// ============================================================================

/// What a degenerated, cascoded mirror leaves above its node: the supply
/// less I·Rs, the mirror's VSG and the cascode's VSD,sat
pub fn mirror_headroom(supply: f64, drop: f64, vsg: f64, cascode_saturation: f64, node: f64) -> f64 {
    supply - drop - vsg - cascode_saturation - node
}

// ============================================================================
// Dropout
// ============================================================================

/// Width that carries a current at a current density, with a margin
pub fn width_for(current: f64, density: f64, margin: f64) -> f64 {
    margin * current / density
}

// ============================================================================
// Picks
// ============================================================================

/// Index of the greatest value, the first of equal ones
pub fn greatest(values: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        if value.is_nan() {
            return None;
        }
        if best.map_or(true, |found| *value > values[found]) {
            best = Some(index);
        }
    }
    best
}

/// Index of the least value, the first of equal ones
pub fn least(values: &[f64]) -> Option<usize> {
    let negated: Vec<f64> = values.iter().map(|value| -value).collect();
    greatest(&negated)
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;

    /// The stability example of the plan: Cc 8 pF, C_G 2 pF, β 0.5,
    /// gm1·B 13 µS, gm_p 0.42 mS, 200 pF on VOUT
    fn example() -> LoopModel {
        LoopModel {
            transconductance:   13e-6,
            gate_resistance:    200e6,
            gate_capacitance:   2e-12,
            miller:             8e-12,
            pass_gm:            0.42e-3,
            output_resistance:  60e3,
            output_capacitance: 200e-12,
            feedback:           0.5,
            stage_pole:         1e12,
            mirror_pole:        1e12,
        }
    }

    #[test]
    fn pole_zero_and_margin_against_the_hand_figures() {
        let figures = example().figures().expect("crossing");

        // p2 = 0.42 mS / (2π (200 pF + 2 pF (1 + 25))) = 265.3 kHz
        assert!((figures.output_pole / 265.26e3 - 1.0).abs() < 1e-3, "{}", figures.output_pole);

        // z = 0.42 mS / (2π 8 pF) = 8.356 MHz, right half plane
        assert!((figures.zero / 8.356e6 - 1.0).abs() < 1e-3, "{}", figures.zero);

        // DC gain: 0.5 13 µS 200 MΩ 0.42 mS 60 kΩ = 32,760, 90.31 dB
        assert!((figures.dc_gain_db - 90.31).abs() < 0.01, "{}", figures.dc_gain_db);

        // The denominator 1 + a s + b s² has a = gm R1 R2 Cc + R1 (C1 + Cc)
        // + R2 (C2 + Cc) = 42.33 ms and b = R1 R2 (C1 C2 + Cc (C1 + C2))
        // = 24.19 ns², so the dominant pole gives 32,760 / (2π a) = 123.2 kHz
        // and the second pole sits at a/b = 278.5 kHz. Solving
        // f sqrt(1 + (f/278.5k)²) = 123.2k sqrt(1 + (f/8356k)²) gives 114.0 kHz,
        // and PM = 90 - atan(114.0/278.5) - atan(114.0/8356) = 66.96 degrees.
        assert!((figures.ugf / 114.0e3 - 1.0).abs() < 0.005, "{}", figures.ugf);
        assert!((figures.phase_margin - 66.96).abs() < 0.1, "{}", figures.phase_margin);
    }

    #[test]
    fn the_zero_lags_and_a_stage_pole_adds_its_own_lag() {
        // At f = z the zero lags 45 degrees, the dominant pole 90 and the
        // second pole atan(8356/278.5) = 88.09, 223.09 in all; a zero in
        // the left half plane would make it 133.09.
        let (_, lag) = example().response(8.356e6);
        assert!((lag - 223.09).abs() < 0.1, "{lag}");

        // A stage pole at 1.293 MHz adds atan(114.0/1293) = 5.04 degrees at 114 kHz.
        let mut slow = example();
        slow.stage_pole = 1.293e6;
        let extra = slow.response(114.0e3).1 - example().response(114.0e3).1;
        assert!((extra - 5.04).abs() < 0.02, "{extra}");
    }

    #[test]
    fn no_crossing_gives_no_figures() {
        let mut weak = example();
        weak.transconductance = 1e-15;
        assert!(weak.figures().is_none());
    }

    #[test]
    fn psrr_near_zero_db_at_full_load_and_a_few_db_below_at_zero() {
        // Zero load: gm_p 0.5 mS, 20 µA into 60 kΩ, 100 pF, Cc 8 pF, C_GS 1 pF,
        // C_G to ground 1 pF: |0.5 (0.9) / (0.0167 + 0.5 0.8 + j 0.628)| mS
        let zero = psrr_db(1e6, 0.5e-3, 0.0, 1.0 / 60e3, 100e-12, 8e-12, 1e-12, 1e-12);
        let hand = 20.0 * (0.45e-3 / ((0.4167e-3f64).powi(2) + (0.6283e-3f64).powi(2)).sqrt()).log10();
        assert!((zero - hand).abs() < 0.01, "{zero} against {hand}");
        assert!(zero < -3.0 && zero > -5.0);
        let full = psrr_db(1e6, 50e-3, 0.0, 1.0 / 120.0, 100e-12, 8e-12, 1e-12, 1e-12);
        assert!(full.abs() < 1.5, "{full}");
    }

    #[test]
    fn slew_and_start_up_against_the_hand_figures() {
        // G from 2.2 V to 0.5 V while VOUT rises 1.2 V: 8 pF 2.9 V + 2 pF 1.7 V
        // = 26.6 pC, 7.4 µs at 3.6 µA and 1.48 µs with a boost of four
        let idle = slew_time(8e-12, 2e-12, 1.7, 1.2, 3.6e-6);
        assert!((idle - 7.389e-6).abs() < 1e-9, "{idle}");
        let boosted = slew_time(8e-12, 2e-12, 1.7, 1.2, 3.6e-6 * 5.0);
        assert!((boosted - 1.478e-6).abs() < 1e-9, "{boosted}");

        // The last 10 % to 2 %: ln 5 / (2π 130 kHz) = 1.97 µs
        let settle = settle_time(130e3, 0.1, 0.02);
        assert!((settle - 1.970e-6).abs() < 2e-9, "{settle}");
        assert!((charge_time(1e-12, 0.6, 1e-6) - 0.6e-6).abs() < 1e-15);
    }

    #[test]
    fn release_slew_against_the_hand_figures() {
        // 8 pF, gm/ID 10, a 2.5 uA tail, release at a third and 0.15 V across Rs:
        // 8 pF / (10 2.5 uA) (3 - 1) = 0.64 us and 8 pF 0.15 V / 2.5 uA ln 3 = 0.5273 us
        let slew = release_slew_time(8e-12, 10.0, 2.5e-6, 1.0 / 3.0, 0.15);
        assert!((slew - 1.1673e-6).abs() < 1e-10, "{slew}");
        let undegenerated = release_slew_time(8e-12, 10.0, 2.5e-6, 1.0 / 3.0, 0.0);
        assert!((undegenerated - 0.64e-6).abs() < 1e-12, "{undegenerated}");

        // Released at the full current, nothing is left to slew.
        assert!(release_slew_time(8e-12, 10.0, 2.5e-6, 1.0, 0.15).abs() < 1e-18);
    }

    #[test]
    fn release_fraction_against_the_hand_figure() {
        // VBE 0.6 V on R1 600 kOhm takes 1 uA of a 2 uA branch. With a share of
        // a quarter, I / 1 uA = 0.25 (I + 1 uA) / 2 uA gives I = 1/7 uA, so the
        // branch is 8/7 uA, 4/7 of its operating current.
        let fraction = release_fraction(0.25, 1e-6, 2e-6, 600e3, |_| 0.6, 1e-12).expect("release");
        assert!((fraction - 4.0 / 7.0).abs() < 1e-9, "{fraction}");

        // A share of one lets go only at the operating point, where the search ends.
        assert!(release_fraction(1.0, 1e-6, 2e-6, 600e3, |_| 0.6, 1e-12).is_none());

        // A search that starts above the release finds no crossing.
        assert!(release_fraction(0.25, 1e-6, 2e-6, 600e3, |_| 0.6, 0.2e-6).is_none());
    }

    #[test]
    fn degeneration_and_rest_current_against_the_hand_figures() {
        // A mirror term of 0.265 % and strings of 0.0695 % with gm Rs = 1.78:
        // 0.265 / 2.78 = 0.09532 % and 0.0695 1.78 / 2.78 = 0.04450 %
        let (vt, resistor) = degenerated_sigma(0.265e-2, 0.0695e-2, 1.78);
        assert!((vt / 0.09532e-2 - 1.0).abs() < 1e-4, "{vt}");
        assert!((resistor / 0.04450e-2 - 1.0).abs() < 1e-4, "{resistor}");
        assert_eq!(degenerated_sigma(0.265e-2, 0.0695e-2, 0.0), (0.265e-2, 0.0));

        // 2.8 nA and 1.0 nA: 2.973 nA into 12.5 uS and a divider of 0.5 is 0.4757 mV.
        let rest = rest_sigma(2.8e-9, 1.0e-9, 12.5e-6, 0.5);
        assert!((rest - 0.4757e-3).abs() < 1e-7, "{rest}");
    }

    #[test]
    fn mirror_headroom_against_the_hand_figure() {
        // 2.2 V - 0.15 V - 0.877 V - 0.114 V - 0.69 V = 0.369 V
        let headroom = mirror_headroom(2.2, 0.15, 0.877, 0.114, 0.69);
        assert!((headroom - 0.369).abs() < 1e-12, "{headroom}");
        let past = mirror_headroom(2.2, 0.52, 0.877, 0.114, 0.69);
        assert!((past + 0.001).abs() < 1e-12, "{past}");
    }

    #[test]
    fn undershoot_against_the_hand_figures() {
        // ss: G must fall 0.9 V into 10 pF; 50 µA for 100 ns gives 5 pC of
        // the 9 pC, so Cc must take 4 pC from a dip of 0.5 V.
        let dip = edge_excursion(0.9, 8e-12, 2e-12, 50e-6, 100e-9, 0.02);
        assert!((dip - 0.5).abs() < 1e-9, "{dip}");

        // 100 µA covers the whole swing, and the threshold remains.
        let dip = edge_excursion(0.9, 8e-12, 2e-12, 100e-6, 100e-9, 0.02);
        assert!((dip - 0.02).abs() < 1e-12, "{dip}");
    }

    #[test]
    fn offset_and_sigma_against_the_hand_figures() {
        // 24 units against 192 at 27 C: 25.87 mV 0.1 sqrt(1/24 + 1/192) = 0.560 mV
        let npn = npn_pair_sigma(24, 27.0);
        assert!((npn - 0.5601e-3).abs() < 2e-7, "{npn}");
        assert!((npn_pair_sigma(1, 27.0) - 2.744e-3).abs() < 2e-6);

        // Pairs 10 µm by 2 µm, 200 samples each in make study-kit: pmos
        // 1.420 mV at gm/ID 13.0 and 1.707 mV at 3.68, nmos 2.119 mV at
        // 18.6 and 2.384 mV at 6.58
        let cases = [(4.5e-3, 0.004, 13.0, 1.420e-3), (4.5e-3, 0.004, 3.68, 1.707e-3), (7e-3, 0.005, 18.6, 2.119e-3), (7e-3, 0.005, 6.58, 2.384e-3)];
        for (vt, beta, gm_id, simulated) in cases {
            let pair = pair_sigma(vt, beta, gm_id, 10e-6, 2e-6);
            assert!((pair / simulated - 1.0).abs() < 0.1, "{pair} against {simulated} at gm/ID {gm_id}");
        }

        // A mirror at gm/ID 5 scales the same pair by 5.
        let pair = pair_sigma(4.5e-3, 0.004, 5.0, 10e-6, 2e-6);
        assert!((mirror_sigma(4.5e-3, 0.004, 5.0, 10e-6, 2e-6) - 5.0 * pair).abs() < 1e-15);
        assert!((combined(&[3e-3, 4e-3]) - 5e-3).abs() < 1e-15);
    }

    #[test]
    fn dropout_width_against_the_hand_figure() {
        // 10 mA at 41.8 µA/µm with 20 % margin: 287.1 µm
        let width = width_for(10e-3, 41.8e-6 / 1e-6, 1.2);
        assert!((width - 287.08e-6).abs() < 1e-8, "{width}");
    }

    #[test]
    fn picks_in_both_orders() {
        assert_eq!(greatest(&[1.0, 3.0, 2.0]), Some(1));
        assert_eq!(greatest(&[3.0, 1.0, 2.0]), Some(0));
        assert_eq!(greatest(&[2.0, 1.0, 3.0]), Some(2));
        assert_eq!(least(&[1.0, 3.0, 2.0]), Some(0));
        assert_eq!(least(&[3.0, 2.0, 1.0]), Some(2));
        assert_eq!(greatest(&[2.0, 2.0]), Some(0));
        assert_eq!(greatest(&[]), None);
        assert_eq!(least(&[1.0, f64::NAN]), None);
    }
}
