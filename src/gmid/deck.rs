// ----------------------------------------------------------------------------
// gmid/deck.rs    ngspice sweep deck for one corner
// ----------------------------------------------------------------------------

use crate::limits::Corner;
use crate::record::format_nanometres;
use crate::spice::Deck;

use super::plan::{Device, Family, Plan};

/// PSP operating-point values saved for every MOS instance
pub const OPVARS: [&str; 7] = ["ids", "gm", "gds", "cgg", "cgd", "cgsol", "cgdol"];

/// Printed last, so a run cut short is missing it
pub const DONE: &str = "sweeps";

pub const NPN_ONE:   &str = "q_one";
pub const NPN_EIGHT: &str = "q_eight";

// ============================================================================
// Names
// ============================================================================

pub fn instance(device: Device, length_nm: i64) -> String {
    format!("x{}_{length_nm}", &device.name()["sg13_".len()..])
}

pub fn opvar(device: Device, length_nm: i64, name: &str) -> String {
    format!("@n.{}.n{}[{name}]", instance(device, length_nm), device.name())
}

pub fn mos_file(family: Family, vds_mv: i64) -> String {
    format!("{}_vds{vds_mv}.dat", family.name())
}

pub fn npn_file(index: usize) -> String {
    format!("npn_{index:02}.dat")
}

fn volts(millivolts: i64) -> String {
    format!("{}", millivolts as f64 / 1000.0)
}

// ============================================================================
// Deck
// ============================================================================

fn circuit(title: &str, corner: &Corner, library: &str, section: &str, body: &str) -> String {
    format!("{title}, corner {}\n.temp {}\n.lib {library} {section}\n{body}.end\n", corner.name, corner.celsius)
}

/// Bias sources and devices of one family; pmos gate and drain mirror the
/// nmos ones below ground.
fn mos_circuit(plan: &Plan, corner: &Corner, family: Family, members: &[(Device, i64)]) -> String {
    let name = family.name();
    let mut body = String::new();
    body.push_str(&format!("vg_{name} g_{name} 0 0\n"));
    body.push_str(&format!("vd_{name} d_{name} 0 {}\n", volts(plan.bias(family).vds_mv[0])));
    body.push_str(&format!("eg_{name} gp_{name} 0 g_{name} 0 -1\n"));
    body.push_str(&format!("ed_{name} dp_{name} 0 d_{name} 0 -1\n"));
    let width = format_nanometres(plan.width_nm());
    for (device, length) in members {
        let (drain, gate) = if device.is_pmos() { ("dp", "gp") } else { ("d", "g") };
        body.push_str(&format!(
            "{} {drain}_{name} {gate}_{name} 0 0 {} w={width} l={} ng={}\n",
            instance(*device, *length),
            device.name(),
            format_nanometres(*length),
            plan.fingers
        ));
    }
    circuit(&format!("{name} MOS sweep"), corner, family.library(), &corner.mos_section(), &body)
}

fn npn_circuit(plan: &Plan, corner: &Corner) -> String {
    let unit = format!("npn13G2 Nx=1 le={} we={}", plan.npn_le, plan.npn_we);
    let mut body = String::new();
    body.push_str(&format!("i_one 0 {NPN_ONE} 1u\n"));
    body.push_str(&format!("x_one {NPN_ONE} {NPN_ONE} 0 0 {unit}\n"));
    body.push_str(&format!("i_eight 0 {NPN_EIGHT} 1u\n"));
    for index in 1..=8 {
        body.push_str(&format!("x_eight{index} {NPN_EIGHT} {NPN_EIGHT} 0 0 {unit}\n"));
    }
    circuit("npn13G2 sweep", corner, "cornerHBT.lib", &corner.hbt_section(), &body)
}

/// One ngspice process for `instances`, and the npn13G2 pair when `npn` is
/// set. Each model library gets a circuit of its own, sourced once, so every
/// sweep solves only the devices that it sweeps. Returns the deck and the
/// number of sweeps.
pub fn corner_deck(plan: &Plan, corner: &Corner, instances: &[(Device, i64)], npn: bool) -> (Deck, usize) {
    let mut control = format!("gm/ID and npn13G2 sweep, corner {}\n.control\nset wr_singlescale\nset wr_vecnames\n", corner.name);
    let mut files = Vec::new();
    let mut sweeps = 0;

    // MOS families
    for family in [Family::Lv, Family::Hv] {
        let members: Vec<(Device, i64)> = instances.iter().copied().filter(|(device, _)| device.family() == family).collect();
        if members.is_empty() {
            continue;
        }
        let file = format!("{}.cir", family.name());
        files.push((file.clone(), mos_circuit(plan, corner, family, &members)));
        control.push_str(&format!("source {file}\n"));
        let mut vectors = Vec::new();
        for (device, length) in &members {
            let names: Vec<String> = OPVARS.iter().map(|name| opvar(*device, *length, name)).collect();
            control.push_str(&format!("save {}\n", names.join(" ")));
            vectors.extend(names);
        }
        let bias = plan.bias(family);
        let name = family.name();
        for vds in &bias.vds_mv {
            control.push_str(&format!("alter vd_{name} dc={}\n", volts(*vds)));
            control.push_str(&format!("dc vg_{name} 0 {} {}\n", volts(bias.vgs_top_mv), volts(bias.vgs_step_mv)));
            control.push_str(&format!("wrdata {} {}\n", mos_file(family, *vds), vectors.join(" ")));
            sweeps += 1;
        }
    }

    // npn13G2 pair over temperature, one sweep a current
    if npn {
        files.push(("npn.cir".to_string(), npn_circuit(plan, corner)));
        control.push_str(&format!("source npn.cir\nsave v({NPN_ONE}) v({NPN_EIGHT})\n"));
        let temperatures = plan.npn.temperatures();
        for (index, current) in plan.npn.currents().iter().enumerate() {
            control.push_str(&format!("alter i_one dc={current:.6e}\nalter i_eight dc={current:.6e}\n"));
            control.push_str(&format!(
                "dc temp {} {} {}\n",
                temperatures[0],
                temperatures[temperatures.len() - 1],
                plan.npn.celsius_step
            ));
            control.push_str(&format!("wrdata {} v({NPN_ONE}) v({NPN_EIGHT})\n", npn_file(index)));
            sweeps += 1;
        }
    }
    control.push_str(&format!("echo {DONE} = {sweeps}\n.endc\n.end\n"));
    let deck = files.into_iter().fold(Deck::new(control), |deck, (name, text)| deck.with_file(name, text));
    (deck, sweeps)
}

// ============================================================================
// Tests
// ============================================================================

#[cfg(test)]
mod tests {
    use super::*;
    use crate::limits::parse_corners;

    fn corner() -> Corner {
        parse_corners("x", include_str!("../../signoff/ldo12.limits.toml")).expect("corners")[1].clone()
    }

    #[test]
    fn deck_loads_each_library_once() {
        let plan = Plan::full();
        let (deck, sweeps) = corner_deck(&plan, &corner(), &plan.instances(), true);
        let files = deck.files();
        let names: Vec<&str> = files.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["lv.cir", "hv.cir", "npn.cir"]);
        let all: String = files.iter().map(|(_, text)| text.as_str()).collect();
        assert_eq!(all.matches(".lib cornerMOSlv.lib mos_ss").count(), 1);
        assert_eq!(all.matches(".lib cornerMOShv.lib mos_ss").count(), 1);
        assert_eq!(all.matches(".lib cornerHBT.lib hbt_wcs").count(), 1);
        assert_eq!(all.matches(".temp 125\n").count(), 3);
        assert_eq!(deck.text().matches("source ").count(), 3);
        assert_eq!(sweeps, 5 + 6 + 41);
        assert!(files[1].1.contains("xhv_pmos_400 dp_hv gp_hv 0 0 sg13_hv_pmos w=10u l=0.4u ng=2\n"));
        assert!(files[0].1.contains("xlv_nmos_10000 d_lv g_lv 0 0 sg13_lv_nmos w=10u l=10u ng=2\n"));
        assert_eq!(files[2].1.matches(&format!(" {NPN_EIGHT} {NPN_EIGHT} 0 0 npn13G2 Nx=1")).count(), 8);
        assert!(deck.text().contains("dc vg_hv 0 2.7 0.01\n"));
        assert!(deck.text().contains("dc temp -40 125 5\n"));
    }

    #[test]
    fn deck_of_one_length_loads_one_library() {
        let plan = Plan::full();
        let (deck, sweeps) = corner_deck(&plan, &corner(), &[(Device::LvPmos, 500)], false);
        assert_eq!(sweeps, 5);
        assert_eq!(deck.files().len(), 1);
        assert!(deck.text().contains("save @n.xlv_pmos_500.nsg13_lv_pmos[ids] "));
    }
}
