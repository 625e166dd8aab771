// ----------------------------------------------------------------------------
// sizing/predict.rs    Predicted figures over corners, supplies and loads
// ----------------------------------------------------------------------------

use std::f64::consts::PI;

use super::equations::{
    edge_excursion, greatest, least, mirror_headroom, miller_ugf, psrr_db, settle_time, slew_time, LoopFigures, LoopModel,
};
use crate::record::format_nanometres;

use super::kit;
use super::spec::{metres, DesignSpec, Limits};
use super::stages::{
    bandgap_start, core_point, mim_side, unit_resistance, BandgapStart, Bias, CornerTables, CorePoint, Mos, Sizes, CASCODE_VDS, FEEDBACK, MIRROR_VDS,
    STAGE_VDS,
};
use super::SizingError;

const ROOM:     f64 = 27.0;
const PSRR_AT:  f64 = 1e6;

// Each cap_cmim of Cc stays below the 8 pF that the PCell lists as its largest.
const MILLER_UNIT: f64 = 7.5e-12;

// Cc of the trial loop that measures the capacitance added to Cc
const TRIAL_MILLER: f64 = 8e-12;

// Branches that carry the core current: A, B, R2, the degenerated copy
// that feeds the second gate line, and that line's diode
const CORE_BRANCHES: f64 = 5.0;

// ============================================================================
// Figures
// ============================================================================

/// One predicted figure with the condition that gave it, the bench that
/// repeats it and its limit
#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub name:      String,
    pub value:     f64,
    pub unit:      &'static str,
    pub condition: String,
    pub check:     Option<Check>,
    pub limit:     Option<Limit>,
}

/// Corner, supply, load current and added load capacitance of a case
#[derive(Clone, Debug, PartialEq)]
pub struct Condition {
    pub corner: String,
    pub vdd:    f64,
    pub iload:  f64,
    pub cload:  f64,
}

/// The bench figure that repeats a prediction on the schematic, and the
/// factor from the printed unit to the bench's
#[derive(Clone, Debug, PartialEq)]
pub struct Check {
    pub key:     String,
    pub figure:  &'static str,
    pub unit:    &'static str,
    pub scale:   f64,
    pub samples: u32,
    pub at:      Condition,
}

/// A bound, its source and whether a miss stops the sizer
#[derive(Clone, Debug, PartialEq)]
pub struct Limit {
    pub least:    Option<f64>,
    pub greatest: Option<f64>,
    pub binding:  bool,
}

impl Limit {
    pub fn at_most(value: f64, binding: bool) -> Option<Limit> {
        Some(Limit { least: None, greatest: Some(value), binding })
    }

    pub fn at_least(value: f64, binding: bool) -> Option<Limit> {
        Some(Limit { least: Some(value), greatest: None, binding })
    }

    pub fn within(low: f64, high: f64, binding: bool) -> Option<Limit> {
        Some(Limit { least: Some(low), greatest: Some(high), binding })
    }

    pub fn holds(&self, value: f64) -> bool {
        value.is_finite() && self.least.map_or(true, |low| value >= low) && self.greatest.map_or(true, |high| value <= high)
    }
}

impl Figure {
    fn new(name: &str, value: f64, unit: &'static str, condition: String, limit: Option<Limit>) -> Figure {
        Figure { name: name.to_string(), value, unit, condition, check: None, limit }
    }

    /// The same figure as a bench prints it, at a condition
    fn checked(mut self, key: &str, figure: &'static str, at: Condition) -> Figure {
        self.check = Some(Check { key: key.to_string(), figure, unit: self.unit, scale: 1.0, samples: 0, at });
        self
    }

    /// A bench figure in a unit other than the printed one
    fn scaled(mut self, unit: &'static str, scale: f64) -> Figure {
        if let Some(check) = &mut self.check {
            check.unit = unit;
            check.scale = scale;
        }
        self
    }

    /// 3 sigma over the mean of the bench figure, in %, over mismatch samples
    fn sampled(mut self, samples: u32) -> Figure {
        if let Some(check) = &mut self.check {
            check.samples = samples;
        }
        self
    }

    pub fn met(&self) -> Option<bool> {
        self.limit.as_ref().map(|limit| limit.holds(self.value))
    }
}

/// Predictions, derived requirements, the compensation they chose and
/// the core's point at 27 C
#[derive(Clone, Debug)]
pub struct Predictions {
    pub figures:  Vec<Figure>,
    pub derived:  Vec<Figure>,
    pub miller:   f64,
    pub room:     CorePoint,
}

// ============================================================================
// Corner points
// ============================================================================

/// Operating point of the reference and the bias currents at one corner
#[derive(Clone, Copy, Debug)]
pub struct CornerPoint {
    pub index:   usize,
    pub core:    CorePoint,
    pub scale:   f64,
    pub vout:    f64,
    pub divider: f64,
    pub cap:     f64,
}

pub fn corner_point(spec: &DesignSpec, sizes: &Sizes, tables: &CornerTables, index: usize, room: &CorePoint) -> Result<CornerPoint, SizingError> {
    let corner = &tables.corners[index];
    let unit = unit_resistance(spec, &corner.res, corner.celsius)?;
    let core = core_point(&tables.npn[index], sizes.core, unit, corner.celsius)?;
    let vout = 2.0 * core.vref;
    let spread = |name: &str, value: &str| SizingError::Input {
        path:    "limits".to_string(),
        message: format!("corner {}: {name} spread {value} is none of typ, bcs, wcs", corner.name),
    };
    let sheet = kit::rppd_sheet(&corner.res).ok_or_else(|| spread("res", &corner.res))?;
    let cap = kit::cmim_factor(&corner.cap).ok_or_else(|| spread("cap", &corner.cap))?;
    let string = sizes.divider_units as f64 * kit::rppd_unit(sheet, metres(&spec.output.divider_w), sizes.divider_length as f64 * 1e-9, corner.celsius);
    Ok(CornerPoint {
        index,
        core,
        scale: core.branch / room.branch,
        vout,
        divider: vout / (2.0 * string),
        cap,
    })
}

// ============================================================================
// Loop cases
// ============================================================================

/// The error amplifier at one corner
#[derive(Clone, Copy, Debug)]
struct Amplifier {
    transconductance: f64,
    gate_resistance:  f64,
    gain:             f64,
    stage_current:    f64,
    boost_current:    f64,
    stage_pole:       f64,
    mirror_pole:      f64,
    parasitic:        f64,
}

fn amplifier(spec: &DesignSpec, sizes: &Sizes, tables: &CornerTables, point: &CornerPoint) -> Result<Amplifier, SizingError> {
    let (pmos, nmos) = (&tables.pmos[point.index], &tables.nmos[point.index]);
    let amplifier = &spec.error_amplifier;
    let half = amplifier.tail_current * point.scale / 2.0;
    let stage_current = half * sizes.output_units as f64 / sizes.load_units as f64;
    let input = sizes.input.at(pmos, half, STAGE_VDS)?;
    let load = Mos { fingers: sizes.load_unit.fingers * sizes.load_units, ..sizes.load_unit };
    let load_bias = load.at(nmos, half, STAGE_VDS)?;
    let output = Mos { fingers: sizes.load_unit.fingers * sizes.output_units, ..sizes.load_unit };
    let output_bias = output.at(nmos, stage_current, MIRROR_VDS)?;
    let cascode = sizes.output_cascode.at(nmos, stage_current, STAGE_VDS)?;
    let top = sizes.top_mirror.at(pmos, stage_current, MIRROR_VDS)?;
    let top_cascode = sizes.top_cascode.at(pmos, stage_current, STAGE_VDS)?;
    let bias = spec.transient.bias_current * point.scale;
    let path_sink = sizes.path_input.at(nmos, bias, STAGE_VDS)?;
    let path_source = sizes.release_input.at(pmos, bias, STAGE_VDS)?;

    // The class AB output devices rest near zero current, so their drains
    // load G with little more than overlap capacitance.
    let gate_sink = sizes.path_gate_sink.at(nmos, bias, CASCODE_VDS)?;
    let gate_source = sizes.path_gate_source.at(pmos, bias, CASCODE_VDS)?;

    // Cascoded outputs: gm ro ro on each side of G
    let down = cascode.gm / (cascode.gds * output_bias.gds);
    let up = top_cascode.gm / (top_cascode.gds * top.gds);
    let path = |bias: &Bias| bias.gm / (bias.gds * bias.gds);
    let gate_resistance = 1.0 / (1.0 / down + 1.0 / up + 1.0 / path(&path_sink) + 1.0 / path(&path_source));
    let transconductance = input.gm * sizes.output_units as f64 / sizes.load_units as f64;
    let (boost, boost_current) = sizes.boost.at_vgs(nmos, load_bias.vgs, STAGE_VDS)?;
    let node = load_bias.cgg + output_bias.cgg + boost.cgg + input.cgd;
    Ok(Amplifier {
        transconductance,
        gate_resistance,
        gain: transconductance * gate_resistance,
        stage_current,
        boost_current,
        stage_pole: load_bias.gm / (2.0 * PI * node),
        mirror_pole: top.gm / (2.0 * PI * 2.0 * top.cgg),
        parasitic: cascode.cgd + top_cascode.cgd + gate_sink.cgd + gate_source.cgd,
    })
}

/// One loop case: a corner, a supply, a load and an added capacitance
#[derive(Clone, Copy, Debug)]
struct Case {
    point:   CornerPoint,
    supply:  f64,
    load:    f64,
    added:   f64,
}

/// The pass device and loop model of a case, for a Cc
struct Loop {
    model: LoopModel,
    pass:  Bias,
}

fn loop_of(sizes: &Sizes, tables: &CornerTables, case: &Case, amplifier: &Amplifier, miller: f64) -> Result<Loop, SizingError> {
    let point = &case.point;
    let current = case.load + point.divider;
    let pass = sizes.pass.at(&tables.pmos[point.index], current, case.supply - point.vout)?;
    let load_conductance = case.load / point.vout + point.divider / point.vout;
    let output_capacitance = sizes.output_units_cap as f64 * kit::cmim(sizes.output_side as f64 * 1e-9, sizes.output_side as f64 * 1e-9, point.cap) + case.added;
    let coupling = kit::cmim(sizes.coupling_side as f64 * 1e-9, sizes.coupling_side as f64 * 1e-9, point.cap);
    Ok(Loop {
        model: LoopModel {
            transconductance:   amplifier.transconductance,
            gate_resistance:    amplifier.gate_resistance,
            gate_capacitance:   pass.cgg - pass.cgd + amplifier.parasitic,
            miller:             miller * point.cap + pass.cgd + 2.0 * coupling,
            pass_gm:            pass.gm,
            output_resistance:  1.0 / (pass.gds + load_conductance),
            output_capacitance,
            feedback:           FEEDBACK,
            stage_pole:         amplifier.stage_pole,
            mirror_pole:        amplifier.mirror_pole,
        },
        pass,
    })
}

/// Cc that puts the crossing at its share of the output pole
fn miller_for(model: &LoopModel, share: f64, fixed: f64) -> f64 {
    let gap = |miller: f64| {
        let mut trial = *model;
        trial.miller = miller + fixed;
        miller_ugf(trial.transconductance, trial.feedback, trial.miller) - share * trial.output_pole()
    };
    let (mut low, mut high) = (0.1e-12_f64, 500e-12_f64);
    if gap(high) > 0.0 {
        return f64::INFINITY;
    }
    for _ in 0..100 {
        let middle = (low * high).sqrt();
        if gap(middle) > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    (low * high).sqrt()
}

fn describe(tables: &CornerTables, case: &Case) -> String {
    format!(
        "{}, {} V, {}, {} pF added",
        tables.corners[case.point.index].name,
        case.supply,
        load_text(case.load),
        (case.added * 1e12).round()
    )
}

fn condition(tables: &CornerTables, case: &Case) -> Condition {
    Condition {
        corner: tables.corners[case.point.index].name.clone(),
        vdd:    case.supply,
        iload:  case.load,
        cload:  case.added,
    }
}

/// A corner at its own supply, without load
fn corner_condition(tables: &CornerTables, index: usize) -> Condition {
    let corner = &tables.corners[index];
    Condition { corner: corner.name.clone(), vdd: corner.vdd, iload: 0.0, cload: 0.0 }
}

/// Load as a key's suffix: 0a, 100ua, 10ma
fn load_key(load: f64) -> String {
    load_text(load).replace(' ', "").to_lowercase()
}

fn load_text(load: f64) -> String {
    if load == 0.0 {
        "0 A".to_string()
    } else if load < 1e-3 {
        format!("{} uA", (load * 1e6).round())
    } else {
        format!("{} mA", (load * 1e3).round())
    }
}

// ============================================================================
// Predictions
// ============================================================================

/// What every family of figures reads: the corners' points and amplifiers
struct Setting<'a> {
    spec:       &'a DesignSpec,
    limits:     &'a Limits,
    tables:     &'a CornerTables,
    typical:    usize,
    room:       CorePoint,
    points:     Vec<CornerPoint>,
    amplifiers: Vec<Amplifier>,
}

/// One loop case solved with the chosen Cc
struct Solved {
    case:    Case,
    built:   Loop,
    figures: LoopFigures,
}

pub fn predict(spec: &DesignSpec, limits: &Limits, sizes: &mut Sizes, tables: &CornerTables) -> Result<Predictions, SizingError> {
    let typical = tables.index("tt")?;
    let room = core_point(&tables.npn[typical], sizes.core, unit_resistance(spec, "typ", ROOM)?, ROOM)?;
    let mut points = Vec::new();
    let mut amplifiers = Vec::new();
    for index in 0..tables.corners.len() {
        let point = corner_point(spec, sizes, tables, index, &room)?;
        amplifiers.push(amplifier(spec, sizes, tables, &point)?);
        points.push(point);
    }
    let setting = Setting { spec, limits, tables, typical, room, points, amplifiers };

    let loops = loop_family(&setting, sizes)?;
    let sizes = &*sizes;
    let dc = dc_family(&setting, sizes, &loops.solved)?;
    let startup = startup_family(&setting, sizes, &loops.solved)?;
    let edges = edge_family(&setting, sizes, &loops)?;
    let mismatch = mismatch_family(&setting, sizes);

    let mut figures = loops.per_load;
    figures.extend([dc.quiescent_typical, dc.quiescent_greatest]);
    figures.extend(dc.vout);
    figures.extend([startup.worst, edges.undershoot, loops.psrr, mismatch.spread, dc.load_regulation, dc.line_regulation]);
    let mut derived = vec![dc.ratio, dc.branch, loops.gain, dc.sensitivity, dc.minimum_load, loops.ugf, loops.miller_figure, dc.pass_width];
    derived.extend(mismatch.sigma);
    derived.extend([edges.into_gate, edges.peak, loops.load_capacitance]);
    derived.extend(startup.bandgap);
    derived.extend([dc.degeneration, dc.headroom]);
    Ok(Predictions { figures, derived, miller: loops.miller, room: setting.room })
}

// ============================================================================
// Loop figures
// ============================================================================

/// Cc, every loop case solved with it, and the loop figures
struct LoopFamily {
    miller:           f64,
    solved:           Vec<Solved>,
    per_load:         Vec<Figure>,
    psrr:             Figure,
    gain:             Figure,
    ugf:              Figure,
    miller_figure:    Figure,
    load_capacitance: Figure,
}

fn loop_family(setting: &Setting, sizes: &mut Sizes) -> Result<LoopFamily, SizingError> {
    let Setting { spec, limits, tables, .. } = *setting;
    let added = [0.0, spec.output.load_capacitance];
    let mut cases = Vec::new();
    for point in &setting.points {
        for supply in &limits.supplies {
            for load in &limits.loads {
                for capacitance in added {
                    cases.push(Case { point: *point, supply: *supply, load: *load, added: capacitance });
                }
            }
        }
    }

    let (miller, binding) = choose_miller(setting, sizes, &cases)?;

    // Loop figures of every case
    let mut solved = Vec::new();
    for case in &cases {
        let amplifier = &setting.amplifiers[case.point.index];
        let built = loop_of(sizes, tables, case, amplifier, miller)?;
        let figures = built.model.figures().ok_or_else(|| SizingError::Target {
            target:  "phase_margin".to_string(),
            best:    "no crossing".to_string(),
            message: format!("the loop gain never crosses 0 dB at {}", describe(tables, case)),
        })?;
        solved.push(Solved { case: *case, built, figures });
    }

    let mut per_load = Vec::new();
    for load in &limits.loads {
        let chosen: Vec<&Solved> = solved.iter().filter(|solved| solved.case.load == *load).collect();
        let gains: Vec<f64> = chosen.iter().map(|solved| solved.figures.dc_gain_db).collect();
        let crossings: Vec<f64> = chosen.iter().map(|solved| solved.figures.ugf).collect();
        let margins: Vec<f64> = chosen.iter().map(|solved| solved.figures.phase_margin).collect();
        let (text, key) = (load_text(*load), load_key(*load));
        let (gain, crossing, margin) = (pick(least(&gains), "loop cases")?, pick(least(&crossings), "loop cases")?, pick(least(&margins), "loop cases")?);
        per_load.push(
            Figure::new(&format!("loop gain at {text}"), gains[gain], "dB", describe(tables, &chosen[gain].case), None)
                .checked(&format!("loop_gain_{key}"), "loop.gain_db", condition(tables, &chosen[gain].case)),
        );
        per_load.push(
            Figure::new(&format!("UGF at {text}"), crossings[crossing] * 1e-3, "kHz", describe(tables, &chosen[crossing].case), None)
                .checked(&format!("ugf_{key}"), "loop.ugf_hz", condition(tables, &chosen[crossing].case))
                .scaled("Hz", 1e3),
        );
        per_load.push(
            Figure::new(&format!("phase margin at {text}"), margins[margin], "deg", describe(tables, &chosen[margin].case), Limit::at_least(limits.phase_margin, true))
                .checked(&format!("phase_margin_{key}"), "loop.pm_deg", condition(tables, &chosen[margin].case)),
        );
    }

    let psrr = psrr_figure(setting, &solved)?;

    // Amplifier gain, crossing and Cc
    let gains: Vec<f64> = setting.amplifiers.iter().map(|amplifier| 20.0 * amplifier.gain.log10()).collect();
    let weakest = pick(least(&gains), "corners")?;
    let gain = Figure::new("EA DC gain at G", gains[weakest], "dB", corner_text(tables, weakest), Limit::at_least(spec.budget.gain_db, true));
    let binding_loop = solved
        .iter()
        .find(|solved| solved.case.point.index == binding.point.index && solved.case.supply == binding.supply && solved.case.load == 0.0 && solved.case.added == binding.added)
        .expect("binding case");
    let ugf = Figure::new("UGF", binding_loop.figures.ugf * 1e-3, "kHz", format!("{}, output pole {:.0} kHz", describe(tables, &binding), binding_loop.figures.output_pole * 1e-3), None);
    let miller_figure = Figure::new("Cc", miller * 1e12, "pF", format!("{} x cap_cmim of {} sides", sizes.miller_units, format_nanometres(sizes.miller_side)), None);
    let load_capacitance = Figure::new("maximum load capacitance", spec.output.load_capacitance * 1e12, "pF", "held in the loop and start-up figures".to_string(), None);
    Ok(LoopFamily { miller, solved, per_load, psrr, gain, ugf, miller_figure, load_capacitance })
}

/// Cc from the zero-load cases with the largest load capacitance, and the
/// case that set it
fn choose_miller(setting: &Setting, sizes: &mut Sizes, cases: &[Case]) -> Result<(f64, Case), SizingError> {
    let Setting { spec, tables, .. } = *setting;
    let mut needed = Vec::new();
    let binding: Vec<&Case> = cases.iter().filter(|case| case.load == 0.0 && case.added > 0.0).collect();
    for case in &binding {
        let amplifier = &setting.amplifiers[case.point.index];
        let trial = loop_of(sizes, tables, case, amplifier, TRIAL_MILLER)?;
        let fixed = trial.model.miller - TRIAL_MILLER * case.point.cap;
        needed.push(miller_for(&trial.model, spec.output.pole_share, fixed) / case.point.cap);
    }
    let hardest = greatest(&needed).ok_or_else(|| SizingError::Target {
        target:  "phase_margin".to_string(),
        best:    "none".to_string(),
        message: "no zero-load case to set Cc".to_string(),
    })?;
    if !needed[hardest].is_finite() {
        return Err(SizingError::Target {
            target:  "phase_margin".to_string(),
            best:    "no Cc up to 500 pF".to_string(),
            message: format!("the crossing cannot be brought to {} of the output pole at {}", spec.output.pole_share, describe(tables, binding[hardest])),
        });
    }
    sizes.miller_units = (needed[hardest] / MILLER_UNIT - 1e-9).ceil().max(1.0) as u32;
    sizes.miller_side = mim_side(needed[hardest], sizes.miller_units);
    let miller = sizes.miller_units as f64 * kit::cmim(sizes.miller_side as f64 * 1e-9, sizes.miller_side as f64 * 1e-9, 1.0);
    Ok((miller, *binding[hardest]))
}

/// PSRR at 1 MHz, no added capacitance
fn psrr_figure(setting: &Setting, solved: &[Solved]) -> Result<Figure, SizingError> {
    let Setting { limits, tables, .. } = *setting;
    let full = limits.full_load();
    let mut rejections = Vec::new();
    for Solved { case, built, .. } in solved {
        if case.added != 0.0 || (case.load != 0.0 && case.load != full) {
            continue;
        }
        let load_conductance = 1.0 / built.model.output_resistance - built.pass.gds;
        let gate_to_ground = built.model.gate_capacitance - (built.pass.cgg - built.pass.cgd);
        rejections.push((
            *case,
            psrr_db(PSRR_AT, built.pass.gm, built.pass.gds, load_conductance, built.model.output_capacitance, built.model.miller, built.pass.cgg - built.pass.cgd, gate_to_ground),
        ));
    }
    let values: Vec<f64> = rejections.iter().map(|(_, value)| *value).collect();
    let poorest = pick(greatest(&values), "psrr cases")?;
    Ok(Figure::new("PSRR at 1 MHz, worst", values[poorest], "dB", describe(tables, &rejections[poorest].0), Limit::at_most(limits.psrr, false))
        .checked("psrr_1mhz", "psrr.psrr_1meg_db", condition(tables, &rejections[poorest].0)))
}

// ============================================================================
// DC figures
// ============================================================================

/// Currents, VOUT, regulation, the core's ratio and the mirror headroom
struct DcFamily {
    quiescent_typical:  Figure,
    quiescent_greatest: Figure,
    vout:               Vec<Figure>,
    load_regulation:    Figure,
    line_regulation:    Figure,
    ratio:              Figure,
    branch:             Figure,
    sensitivity:        Figure,
    minimum_load:       Figure,
    pass_width:         Figure,
    headroom:           Figure,
    degeneration:       Figure,
}

fn dc_family(setting: &Setting, sizes: &Sizes, solved: &[Solved]) -> Result<DcFamily, SizingError> {
    let Setting { spec, limits, tables, typical, .. } = *setting;
    let points = &setting.points;

    // Quiescent current at zero load
    let mut currents = Vec::new();
    for (point, amplifier) in points.iter().zip(&setting.amplifiers) {
        let bias = spec.transient.bias_current * point.scale;
        let replica = point.core.pair_current * sizes.replica_units as f64 / sizes.core.units as f64;
        let compare = spec.bandgap.release_share * replica;
        let total = CORE_BRANCHES * point.core.branch
            + point.core.branch * sizes.amplifier_tail.width() / sizes.mirror.width()
            + spec.error_amplifier.tail_current * point.scale
            + 2.0 * amplifier.stage_current
            // path inputs and rest outputs
            + 2.0 * bias
            + 2.0 * spec.transient.rest_current * point.scale
            + replica
            + compare
            + point.divider;
        currents.push(total);
    }
    let most = pick(greatest(&currents), "corners")?;
    let quiescent_typical = Figure::new("quiescent current, tt", currents[typical] * 1e6, "uA", corner_text(tables, typical), Limit::at_most(limits.quiescent, true))
        .checked("quiescent_current_tt", "dc.iq_ua", corner_condition(tables, typical));
    let quiescent_greatest = Figure::new("quiescent current, greatest", currents[most] * 1e6, "uA", corner_text(tables, most), Limit::at_most(limits.quiescent, true))
        .checked("quiescent_current", "dc.iq_ua", corner_condition(tables, most));

    // VOUT at each corner
    let mut vout = Vec::new();
    for point in points {
        let name = &tables.corners[point.index].name;
        vout.push(
            Figure::new(&format!("VOUT, {name}"), point.vout, "V", corner_text(tables, point.index), Limit::within(limits.vout_low, limits.vout_high, true))
                .checked(&format!("vout_{name}"), "dc.vout", corner_condition(tables, point.index)),
        );
    }

    // Load regulation from the gate swing over the full load
    let mut regulations = Vec::new();
    for step in full_load_steps(limits, solved) {
        let amplifier = &setting.amplifiers[step.case.point.index];
        regulations.push((step.case, step.swing / (amplifier.gain * FEEDBACK * limits.full_load())));
    }
    let values: Vec<f64> = regulations.iter().map(|(_, value)| *value).collect();
    let loosest = pick(greatest(&values), "regulation cases")?;
    let load_regulation = Figure::new("load regulation", values[loosest], "mV/mA", describe(tables, &regulations[loosest].0), Limit::at_most(limits.load, true))
        .checked("load_regulation", "load.reg_mv_per_ma", condition(tables, &regulations[loosest].0));

    // Line regulation through the mirror's output resistance
    let mut lines = Vec::new();
    for point in points {
        let pmos = &tables.pmos[point.index];
        let mirror = sizes.mirror.at(pmos, point.core.branch, MIRROR_VDS)?;
        let cascode = sizes.cascode.at(pmos, point.core.branch, CASCODE_VDS)?;
        let resistance = cascode.gm / (cascode.gds * mirror.gds);
        lines.push(2.0 * sizes.core.r2 as f64 * point.core.unit / resistance);
    }
    let worst_line = pick(greatest(&lines), "corners")?;
    let line_regulation = Figure::new("line regulation", lines[worst_line] * 1e3, "mV/V", corner_text(tables, worst_line), Limit::at_most(limits.line, true))
        .checked("line_regulation", "line.reg_mv_per_v", corner_condition(tables, worst_line));

    // Core, divider and pass device
    let core = sizes.core;
    let ratio = Figure::new("R1/R0 from the tables", sizes.ratio, "1", format!("N = {}; drawn {}/{} = {:.3}", core.units, core.r1, core.r0, core.r1 as f64 / core.r0 as f64), None);
    let branch = Figure::new("branch current", setting.room.branch * 1e6, "uA", format!("tt, 27 C; R2 of {} units", core.r2), None);
    let sensitivity = Figure::new("VREF line sensitivity", lines[worst_line] * 1e3 / 2.0, "mV/V", corner_text(tables, worst_line), Limit::at_most(spec.budget.line * 1e3, true));
    let minimum_load = Figure::new("minimum load", points[typical].divider * 1e6, "uA", corner_text(tables, typical), None);
    let pass_width = Figure::new("pass W", sizes.pass.width() * 1e6, "um", format!("{} fingers, l {} um", sizes.pass.fingers, sizes.pass.length as f64 * 1e-3), None);

    let headroom = headroom_figure(setting, sizes)?;
    let degeneration = degeneration_figure(setting, sizes)?;

    Ok(DcFamily {
        quiescent_typical,
        quiescent_greatest,
        vout,
        load_regulation,
        line_regulation,
        ratio,
        branch,
        sensitivity,
        minimum_load,
        pass_width,
        headroom,
        degeneration,
    })
}

/// Rs of each degenerated mirror and its drop at 27 C
fn degeneration_figure(setting: &Setting, sizes: &Sizes) -> Result<Figure, SizingError> {
    let rs = sizes.degeneration;
    let resistance = rs.resistance("typ", ROOM)?;
    Ok(Figure::new(
        "bandgap mirror Rs",
        resistance * 1e-3,
        "kOhm",
        format!(
            "tt, 27 C; {} units of {} x {}, {:.3} V at {:.3} uA, {:.0} um2 a string",
            rs.units,
            format_nanometres(rs.width),
            format_nanometres(rs.length),
            resistance * setting.room.branch,
            setting.room.branch * 1e6,
            rs.area() * 1e12
        ),
        None,
    ))
}

/// One case of the mirror headroom: the core's corner and temperature, the
/// table that gives VSG and VSD,sat, and a margin for a table of another corner
struct HeadroomCase {
    core:    usize,
    celsius: f64,
    table:   usize,
    margin:  f64,
    text:    String,
}

/// Headroom of the degenerated mirror at the lowest supply, at each corner
/// and at the slow and cold crossing, where VSG is highest
fn headroom_figure(setting: &Setting, sizes: &Sizes) -> Result<Figure, SizingError> {
    let Setting { spec, limits, tables, .. } = *setting;
    let lowest = limits.supplies.iter().cloned().fold(f64::INFINITY, f64::min);
    let corners = &tables.corners;
    let mut cases: Vec<HeadroomCase> = corners
        .iter()
        .enumerate()
        .map(|(index, corner)| HeadroomCase { core: index, celsius: corner.celsius, table: index, margin: 0.0, text: format!("{}, {} V", corner.name, lowest) })
        .collect();

    // The slow and cold crossing, from an ss table at the coldest
    // temperature or else from the coldest table with the margin
    let coldest = corners.iter().map(|corner| corner.celsius).fold(f64::INFINITY, f64::min);
    let slow: Vec<usize> = (0..corners.len()).filter(|index| corners[*index].process == "ss").collect();
    let slow_cold = slow.iter().copied().find(|index| corners[*index].celsius == coldest);
    let Some(&slowest) = slow.iter().min_by(|first, second| corners[**first].celsius.total_cmp(&corners[**second].celsius)) else {
        return Err(SizingError::Input { path: "limits".to_string(), message: "has no ss corner for the slow and cold crossing".to_string() });
    };
    let cold: Vec<usize> = (0..corners.len()).filter(|index| corners[*index].celsius == coldest).collect();
    let crossing = match slow_cold {
        Some(index) => HeadroomCase { core: index, celsius: coldest, table: index, margin: 0.0, text: format!("ss, {coldest} C crossing, {lowest} V") },
        None => {
            let mut gates = Vec::new();
            for index in &cold {
                gates.push(sizes.mirror.at(&tables.pmos[*index], setting.points[*index].core.branch, MIRROR_VDS)?.vgs);
            }
            let table = cold[pick(greatest(&gates), "corners")?];
            let margin = spec.bandgap.slow_cold_margin;
            HeadroomCase {
                core: slowest,
                celsius: coldest,
                table,
                margin,
                text: format!("ss, {coldest} C crossing, {lowest} V; no ss table at {coldest} C, so the {} table plus {margin} V", corners[table].name),
            }
        }
    };
    cases.push(crossing);

    let mut headrooms = Vec::new();
    for case in &cases {
        let corner = &corners[case.core];
        let point = core_point(&tables.npn[case.core], sizes.core, unit_resistance(spec, &corner.res, case.celsius)?, case.celsius)?;
        let pmos = &tables.pmos[case.table];
        let mirror = sizes.mirror.at(pmos, point.branch, MIRROR_VDS)?;
        let cascode = sizes.cascode.at(pmos, point.branch, CASCODE_VDS)?;
        let drop = point.branch * sizes.degeneration.resistance(&corner.res, case.celsius)?;
        headrooms.push(mirror_headroom(lowest, drop, mirror.vgs, 2.0 / cascode.gm_id, point.vbe.max(point.vref)) - case.margin);
    }
    let tightest = pick(least(&headrooms), "corners")?;
    Ok(Figure::new("bandgap mirror headroom", headrooms[tightest], "V", cases[tightest].text.clone(), Limit::at_least(0.0, true)))
}

/// A full-load case without added capacitance and its gate swing from zero load
struct Step<'a> {
    case:  Case,
    built: &'a Loop,
    swing: f64,
}

fn full_load_steps<'a>(limits: &Limits, solved: &'a [Solved]) -> Vec<Step<'a>> {
    let full = limits.full_load();
    let mut steps = Vec::new();
    for Solved { case, built, .. } in solved {
        if case.load != full || case.added != 0.0 {
            continue;
        }
        let light = solved
            .iter()
            .find(|other| other.case.load == 0.0 && other.case.added == 0.0 && other.case.point.index == case.point.index && other.case.supply == case.supply)
            .expect("zero-load case");
        steps.push(Step { case: *case, built, swing: built.pass.vgs - light.built.pass.vgs });
    }
    steps
}

// ============================================================================
// Start-up
// ============================================================================

/// Start-up from EN low, with the boost on stage 2, and the bandgap's part
/// at each corner
struct StartupFamily {
    worst:   Figure,
    bandgap: Vec<Figure>,
}

fn startup_family(setting: &Setting, sizes: &Sizes, solved: &[Solved]) -> Result<StartupFamily, SizingError> {
    let Setting { spec, limits, tables, .. } = *setting;
    let full = limits.full_load();
    let mut starts = Vec::new();
    let mut bandgap = Vec::new();
    for point in &setting.points {
        let start = bandgap_start(spec, tables, point.index, &setting.room, &sizes.start_devices(), &sizes.amplifier_tail)?;
        let name = &tables.corners[point.index].name;
        bandgap.push(Figure::new(
            &format!("bandgap start-up, {name}"),
            start.total() * 1e6,
            "us",
            format!("{}; release at {:.0} % of the branch; {}", corner_text(tables, point.index), start.fraction * 100.0, breakdown(&start)),
            Limit::at_most(spec.bandgap.startup_share * 1e6, true),
        ));
        starts.push(start);
    }
    let mut startups = Vec::new();
    for Solved { case, built, figures } in solved {
        if case.load != 0.0 && case.load != full {
            continue;
        }
        let point = &case.point;
        let amplifier = &setting.amplifiers[point.index];
        let start = starts[point.index];
        let slew = slew_time(built.model.miller, built.model.gate_capacitance, built.pass.vgs, 0.9 * point.vout, amplifier.stage_current + amplifier.boost_current);
        let settle = settle_time(figures.ugf, 0.1, 0.02);
        startups.push((*case, start.total() + slew + settle, start, [slew, settle]));
    }
    let times: Vec<f64> = startups.iter().map(|(_, time, _, _)| *time).collect();
    let slowest = pick(greatest(&times), "start-up cases")?;
    let (case, _, start, [slew, settle]) = &startups[slowest];
    let worst = Figure::new(
        "start-up time, worst",
        times[slowest] * 1e6,
        "us",
        format!("{}; bandgap {:.2} ({}), slew {:.2}, settle {:.2} us", describe(tables, case), start.total() * 1e6, breakdown(start), slew * 1e6, settle * 1e6),
        Limit::at_most(limits.startup, true),
    )
    .checked("startup_time", "startup.settle_us", condition(tables, case));
    Ok(StartupFamily { worst, bandgap })
}

/// The bandgap's start-up in its three parts, in microseconds
fn breakdown(start: &BandgapStart) -> String {
    format!("pull {:.2}, release {:.2}, reference {:.2} us", start.pull * 1e6, start.release * 1e6, start.reference * 1e6)
}

// ============================================================================
// Load step edges
// ============================================================================

/// Undershoot, the release peak and the transient path's current into G
struct EdgeFamily {
    undershoot: Figure,
    into_gate:  Figure,
    peak:       Figure,
}

fn edge_family(setting: &Setting, sizes: &Sizes, loops: &LoopFamily) -> Result<EdgeFamily, SizingError> {
    let Setting { spec, limits, tables, .. } = *setting;
    let mut dips = Vec::new();
    let mut peaks = Vec::new();
    for step in full_load_steps(limits, &loops.solved) {
        // Both paths carry the same current into G, so the dip and the rise
        // on release come out equal.
        let miller = loops.miller * step.case.point.cap;
        let excursion = edge_excursion(step.swing, miller, step.built.model.gate_capacitance, spec.transient.gate_current, spec.transient.edge, spec.transient.threshold);
        dips.push((step.case, excursion));
        peaks.push((step.case, step.case.point.vout + excursion));
    }
    let values: Vec<f64> = dips.iter().map(|(_, dip)| *dip).collect();
    let deepest = pick(greatest(&values), "step cases")?;
    let undershoot = Figure::new("undershoot, 0 to full load", values[deepest] * 1e3, "mV", describe(tables, &dips[deepest].0), Limit::at_most(limits.undershoot, false))
        // The step bench rises from {iload} to full load, so the step from zero runs at iload 0.
        .checked("undershoot", "step.undershoot_mv", Condition { iload: 0.0, ..condition(tables, &dips[deepest].0) });

    let ss = tables.index("ss")?;
    let current = transient_current(sizes, tables, ss, spec.transient.bias_current * setting.points[ss].scale)?;
    let into_gate = Figure::new("transient path into G", current * 1e6, "uA", corner_text(tables, ss), Limit::at_least(spec.transient.gate_current * 1e6, false));
    let values: Vec<f64> = peaks.iter().map(|(_, value)| *value).collect();
    let highest = pick(greatest(&values), "step cases")?;
    let peak = Figure::new("VOUT peak on load release", values[highest], "V", describe(tables, &peaks[highest].0), Limit::at_most(spec.transient.peak, false));
    Ok(EdgeFamily { undershoot, into_gate, peak })
}

// ============================================================================
// Mismatch
// ============================================================================

/// The 3 sigma spread, the VOUT sigma with its terms and the offsets
struct MismatchFamily {
    spread: Figure,
    sigma:  Vec<Figure>,
}

fn mismatch_family(setting: &Setting, sizes: &Sizes) -> MismatchFamily {
    let Setting { spec, limits, tables, typical, .. } = *setting;
    let total = sizes.sigma.total();
    let spread = Figure::new("3 sigma VOUT spread", 3.0 * total / (2.0 * setting.room.vref) * 100.0, "%", "tt, mismatch".to_string(), Limit::at_most(3.0 * limits.vout_spread * 100.0, false))
        .checked("vout_spread", "dc.vout", corner_condition(tables, typical))
        .sampled(limits.spread_samples);

    let mut sigma = vec![Figure::new("VOUT sigma from mismatch", total * 1e3, "mV", "tt".to_string(), Limit::at_most(spec.budget.vout_sigma * 1e3, false))];
    let least_units = sizes.least_units.map_or("none up to N".to_string(), |units| units.to_string());
    let terms = [
        ("  npn13G2 pair", sizes.sigma.npn, format!("N = {}; least N within the share {least_units}", sizes.core.units), Limit::at_most(spec.budget.npn_sigma * 1e3, false)),
        ("  bandgap amplifier", sizes.sigma.bandgap, "offset times 2 R2 (1/R0 + 1/R1)".to_string(), None),
        ("  bandgap mirror VT", sizes.sigma.mirror, format!("R2 branch and A against B, over 1 + gm Rs = {:.3}", 1.0 + sizes.sigma.gm_rs), None),
        (
            "  bandgap mirror Rs",
            sizes.sigma.degeneration,
            format!("strings {:.4} % apart, times gm Rs/(1 + gm Rs) = {:.3}", sizes.sigma.strings * 100.0, sizes.sigma.gm_rs / (1.0 + sizes.sigma.gm_rs)),
            None,
        ),
        ("  rppd", sizes.sigma.resistors, "R0, R1 and R2 strings".to_string(), None),
        ("  error amplifier", sizes.sigma.amplifier, "offset times 2".to_string(), None),
        ("  divider", sizes.sigma.divider, "two strings".to_string(), None),
        (
            "  transient path rest",
            sizes.sigma.rest,
            format!("two output mirrors at {:.0} nA, over gm1 B beta of {:.3} uS", spec.transient.rest_current * 1e9, sizes.sigma.rest_gm * FEEDBACK * 1e6),
            None,
        ),
    ];
    for (name, value, condition, limit) in terms {
        sigma.push(Figure::new(name, value * 1e3, "mV", condition, limit));
    }
    sigma.push(Figure::new("bandgap amplifier offset sigma", sizes.bandgap_offset * 1e3, "mV", "tt".to_string(), Limit::at_most(spec.bandgap.offset_sigma * 1e3, false)));
    sigma.push(Figure::new("error amplifier offset sigma", sizes.amplifier_offset * 1e3, "mV", "tt".to_string(), Limit::at_most(spec.error_amplifier.offset_sigma * 1e3, false)));
    MismatchFamily { spread, sigma }
}

// ============================================================================
// Picks and gate loads
// ============================================================================

/// A pick over cases, which fails when a figure is not a number or there
/// are no cases
fn pick(found: Option<usize>, cases: &str) -> Result<usize, SizingError> {
    found.ok_or_else(|| SizingError::Target {
        target:  cases.to_string(),
        best:    "none".to_string(),
        message: "a figure is not a number, or there are no cases".to_string(),
    })
}

fn corner_text(tables: &CornerTables, index: usize) -> String {
    let corner = &tables.corners[index];
    format!("{}, {} C", corner.name, corner.celsius)
}

/// Current that the sink path's output device carries into G at a corner
fn transient_current(sizes: &Sizes, tables: &CornerTables, index: usize, bias: f64) -> Result<f64, SizingError> {
    let nmos = &tables.nmos[index];
    let bias = sizes.path_input.at(nmos, bias, STAGE_VDS)?;
    let (_, current) = sizes.path_gate_sink.at_vgs(nmos, bias.vgs + 0.3, CASCODE_VDS)?;
    Ok(current)
}
