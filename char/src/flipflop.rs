// Flip-flop netlists: devices, nodes and junctions, and the function bench

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

use elstak_layout::Error;

use crate::pool;
use crate::wave::Wave;

/// The ports of every flip-flop, in .subckt order.
pub const PORTS: [&str; 6] = ["CLK", "D", "RN", "Q", "VDD", "VSS"];
/// Ports that the benches drive from sources, and so never strike.
pub const DRIVEN: [&str; 5] = ["CLK", "D", "RN", "VDD", "VSS"];

/// One MOS device of a netlist.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub model: String,
    /// um, of one of the m devices in parallel
    pub w: f64,
    pub l: f64,
    pub m: f64,
}

impl Device {
    pub fn nmos(&self) -> bool {
        self.model.contains("nmos")
    }
}

/// A subcircuit as written: its ports, its devices and its body lines, which a bench places
/// at the top level with the ports as its nets.
#[derive(Clone, Debug)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub body: Vec<String>,
}

/// A value such as 1u, 0.45u or 2e-6, in um.
fn micrometres(text: &str) -> Option<f64> {
    let text = text.to_lowercase();
    let (number, scale) = match text.strip_suffix('u') {
        Some(number) => (number.to_string(), 1.0),
        None => match text.strip_suffix('n') {
            Some(number) => (number.to_string(), 1e-3),
            None => (text.clone(), 1e6),
        },
    };
    number.parse::<f64>().ok().map(|value| value * scale)
}

/// Reads the subcircuit `name` from SPICE text; continuation lines are joined first.
pub fn parse(text: &str, name: &str, place: &str) -> Result<Subckt, Error> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        match line.strip_prefix('+') {
            Some(rest) if !lines.is_empty() => {
                let last = lines.last_mut().unwrap_or_else(|| unreachable!());
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => lines.push(line.trim().to_string()),
        }
    }
    let start = lines
        .iter()
        .position(|line| {
            let mut words = line.split_whitespace();
            words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) && words.next() == Some(name)
        })
        .ok_or_else(|| Error::new(format!("{place}: no .subckt {name}")))?;
    let ports: Vec<String> = lines[start].split_whitespace().skip(2).map(str::to_string).collect();
    let mut devices = Vec::new();
    let mut body = Vec::new();
    for line in &lines[start + 1..] {
        let lower = line.to_lowercase();
        if lower.starts_with(".ends") {
            if ports.iter().map(String::as_str).ne(PORTS) {
                return Err(Error::new(format!("{place}: {name}'s ports are {ports:?}, not {PORTS:?}")));
            }
            if devices.is_empty() {
                return Err(Error::new(format!("{place}: {name} has no MOS device")));
            }
            return Ok(Subckt { name: name.to_string(), ports, devices, body });
        }
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if lower.starts_with('x') && words.len() >= 6 && (words[5].ends_with("nmos") || words[5].ends_with("pmos")) {
            let value = |key: &str| {
                words.iter().find_map(|word| word.to_lowercase().strip_prefix(&format!("{key}=")).map(str::to_string)).and_then(|text| micrometres(&text))
            };
            let (w, l) = (value("w"), value("l"));
            let m = match words.iter().find_map(|word| word.to_lowercase().strip_prefix("m=").map(str::to_string)) {
                Some(text) => text.parse::<f64>().ok().filter(|m| *m >= 1.0).ok_or_else(|| Error::new(format!("{place}: device {}: m={text}", words[0])))?,
                None => 1.0,
            };
            let (Some(w), Some(l)) = (w, l) else {
                return Err(Error::new(format!("{place}: device {} has no readable w and l", words[0])));
            };
            devices.push(Device {
                name: words[0].to_string(),
                drain: words[1].to_string(),
                gate: words[2].to_string(),
                source: words[3].to_string(),
                body: words[4].to_string(),
                model: words[5].to_string(),
                w,
                l,
                m,
            });
        } else if !(lower.starts_with('c') || lower.starts_with('r')) {
            return Err(Error::new(format!("{place}: {name}: line '{line}' is no MOS device, capacitor or resistor")));
        }
        body.push(line.clone());
    }
    Err(Error::new(format!("{place}: {name} has no .ends")))
}

pub fn read(path: &Path, name: &str) -> Result<Subckt, Error> {
    let text = std::fs::read_to_string(path).map_err(|error| Error::new(format!("{}: {error}", path.display())))?;
    parse(&text, name, &path.display().to_string())
}

/// What a strike can reach on a node: an n+ diffusion of an NMOS, a p+ diffusion of a PMOS.
#[derive(Clone, Debug, PartialEq)]
pub struct Node {
    pub name: String,
    pub n_diffusion: bool,
    pub p_diffusion: bool,
    /// estimate, F: only the order of the strikes depends on it
    pub capacitance: f64,
}

/// Gate capacitance per um2 and diffusion capacitance per um of width of the thick-oxide
/// devices, round figures that set only the order in which nodes are struck.
const GATE_F_PER_UM2: f64 = 5e-15;
const DIFFUSION_F_PER_UM: f64 = 1e-15;

/// Every node that a strike can reach: each net with a diffusion on it, except those the bench
/// drives. Sorted by name.
pub fn nodes(subckt: &Subckt) -> Vec<Node> {
    let mut found: BTreeMap<String, Node> = BTreeMap::new();
    for device in &subckt.devices {
        for net in [&device.drain, &device.source] {
            let node = found.entry(net.clone()).or_insert(Node { name: net.clone(), n_diffusion: false, p_diffusion: false, capacitance: 0.0 });
            if device.nmos() {
                node.n_diffusion = true;
            } else {
                node.p_diffusion = true;
            }
            node.capacitance += device.m * device.w * DIFFUSION_F_PER_UM;
        }
    }
    for device in &subckt.devices {
        if let Some(node) = found.get_mut(&device.gate) {
            node.capacitance += device.m * device.w * device.l * GATE_F_PER_UM2;
        }
    }
    found.into_values().filter(|node| !DRIVEN.contains(&node.name.as_str())).collect()
}

/// The nets whose levels a run starts from: every device terminal that no source drives.
pub fn nets(subckt: &Subckt) -> Vec<String> {
    let mut found: Vec<String> = subckt
        .devices
        .iter()
        .flat_map(|device| [&device.drain, &device.gate, &device.source])
        .filter(|net| !DRIVEN.contains(&net.as_str()))
        .cloned()
        .collect();
    found.sort();
    found.dedup();
    found
}

/// One sample of the function bench: at `at` s, Q must be `high`, for the reason given.
pub struct Sample {
    pub at: f64,
    pub high: bool,
    pub what: &'static str,
}

const NS: f64 = 1e-9;
/// Input edges of the function bench, ns.
const EDGE_NS: f64 = 0.1;

/// Level changes of CLK, D and RN over the function bench, in ns: each (time, level). CLK
/// rises at 5, 15, 25 ns and so on, and falls 5 ns after each rise.
fn stimulus() -> [(&'static str, Vec<(f64, bool)>); 3] {
    let clock: Vec<(f64, bool)> = (0..14).map(|at| (5.0 + 5.0 * at as f64, at % 2 == 0)).collect();
    [
        ("CLK", clock),
        ("D", vec![(0.0, true), (7.0, false), (17.0, true), (67.0, false)]),
        ("RN", vec![(0.0, true), (36.0, false), (47.0, true), (61.0, false), (63.0, true)]),
    ]
}

/// The samples of the function bench, each after the event that it judges, by 4 ns where the
/// next event leaves room.
pub fn samples() -> Vec<Sample> {
    vec![
        Sample { at: 9.0 * NS, high: true, what: "D = 1 captured on the rising edge at 5 ns" },
        Sample { at: 14.0 * NS, high: true, what: "Q held over the falling edge at 10 ns, D = 0 since 7 ns" },
        Sample { at: 19.0 * NS, high: false, what: "D = 0 captured on the rising edge at 15 ns" },
        Sample { at: 24.0 * NS, high: false, what: "Q held over the falling edge at 20 ns, D = 1 since 17 ns" },
        Sample { at: 29.0 * NS, high: true, what: "D = 1 captured on the rising edge at 25 ns" },
        Sample { at: 34.0 * NS, high: true, what: "Q held over the falling edge at 30 ns" },
        Sample { at: 39.0 * NS, high: false, what: "RN low at 36 ns clears Q with CLK high" },
        Sample { at: 44.0 * NS, high: false, what: "Q stays clear with CLK low" },
        Sample { at: 46.8 * NS, high: false, what: "Q stays clear over the rising edge at 45 ns with D = 1" },
        Sample { at: 49.0 * NS, high: false, what: "RN high at 47 ns leaves Q clear until a rising edge" },
        Sample { at: 59.0 * NS, high: true, what: "D = 1 captured on the rising edge at 55 ns after the reset" },
        Sample { at: 62.9 * NS, high: false, what: "RN low at 61 ns clears Q with CLK low" },
        Sample { at: 69.0 * NS, high: true, what: "D = 1 captured on the rising edge at 65 ns after the reset with CLK low" },
    ]
}

fn pwl(changes: &[(f64, bool)], vdd: f64) -> String {
    let mut points = Vec::new();
    // the level before the first change, or the one set at time 0
    let mut level = match changes.first() {
        Some(&(at, high)) if at == 0.0 => high,
        Some(&(_, high)) => !high,
        None => false,
    };
    points.push(format!("0 {}", if level { vdd } else { 0.0 }));
    for &(at, high) in changes.iter().filter(|(at, _)| *at > 0.0) {
        let (from, to) = (if level { vdd } else { 0.0 }, if high { vdd } else { 0.0 });
        points.push(format!("{at}n {from}"));
        points.push(format!("{}n {to}", at + EDGE_NS));
        level = high;
    }
    format!("pwl({})", points.join(" "))
}

/// The solver's relative tolerance in every flip-flop run. At 1e-3 the ample-margin CLK to Q
/// of DFFR_N1 came out 6.5 ps (1.5%) long at tt, as much as the setup's share of push-out can
/// bear, and the 20% to 80% transition of its Q 8% long.
pub const TIGHT: f64 = 1e-4;

/// The start of a deck: a title, the models, the flip-flop's body at the top level with its
/// ports as nets, the supplies and the solver's options with `reltol`.
pub fn top_level(title: &str, header: &str, subckt: &Subckt, vdd: f64, reltol: f64) -> String {
    let mut deck = format!("* {title}\n{header}\n");
    for line in &subckt.body {
        deck += line;
        deck.push('\n');
    }
    let _ = writeln!(deck, "v_vdd VDD 0 {vdd}\nv_vss VSS 0 0\n.option method=gear reltol={reltol:e}");
    deck
}

/// The deck of the function bench: the inputs from sources, Q loaded with 10 fF.
pub fn function_deck(header: &str, subckt: &Subckt, vdd: f64) -> String {
    let mut deck = top_level(&format!("elstak function bench: {}", subckt.name), header, subckt, vdd, TIGHT);
    deck += "c_q Q 0 10f\n";
    for (pin, changes) in stimulus() {
        let _ = writeln!(deck, "v_{} {pin} 0 {}", pin.to_lowercase(), pwl(&changes, vdd));
    }
    let end = samples().last().map_or(0.0, |sample| sample.at) + NS;
    let _ = writeln!(deck, ".control\nset wr_singlescale\nset wr_vecnames\ntran 10p {end:e} 0 20p");
    deck += &format!("wrdata {FUNCTION} v(Q) v(CLK) v(D) v(RN)\n.endc\n.end\n");
    deck
}

/// The waveform file of the function bench.
pub const FUNCTION: &str = "function.txt";

/// Judges a function run: every sample within 10% of its rail. The error names each miss.
pub fn judge(wave: &Wave, vdd: f64, name: &str) -> Result<(), Error> {
    let q = wave.column("v(q)")?;
    let time = wave.time();
    let mut misses = Vec::new();
    for sample in samples() {
        if sample.at > wave.end() {
            return Err(Error::new(format!("{name}: the function run stops at {:e} s, before {:e} s", wave.end(), sample.at)));
        }
        let at = time.partition_point(|&t| t < sample.at).min(time.len() - 1);
        let level = q[at];
        let good = if sample.high { level >= 0.9 * vdd } else { level <= 0.1 * vdd };
        if !good {
            misses.push(format!("{} (Q is {level:.2} V at {:.0} ns)", sample.what, sample.at / NS));
        }
    }
    if misses.is_empty() {
        Ok(())
    } else {
        Err(Error::new(format!("{name} fails its function: {}", misses.join("; "))))
    }
}

/// Judges the function bench that ran in `folder`.
pub fn judge_run(folder: &Path, vdd: f64, name: &str) -> Result<(), Error> {
    let place = folder.join(FUNCTION).display().to_string();
    let wave = Wave::parse(&pool::read(folder, FUNCTION)?, &place)?;
    judge(&wave, vdd, name)
}

#[cfg(test)]
mod tests {
    use super::*;

    const LATCH: &str = "* x\n.subckt DFFR_X CLK D RN Q VDD VSS\n* a comment\nXN1 Q D M VSS sg13_hv_nmos w=1u l=0.45u\n+ ng=1 m=1\n\
        XN2 M CLK VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1\nXP1 Q RN VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1\nCw0 Q VSS 1f\n.ends DFFR_X\n";

    #[test]
    fn reads_devices_and_joins_continued_lines() {
        let subckt = parse(LATCH, "DFFR_X", "latch").unwrap();
        assert_eq!(subckt.devices.len(), 3);
        assert_eq!(subckt.devices[0].body, "VSS");
        assert_eq!((subckt.devices[2].w, subckt.devices[2].l, subckt.devices[2].m), (2.0, 0.45, 1.0));
        assert_eq!(subckt.body.len(), 4);
        assert!(subckt.body[0].ends_with("ng=1 m=1"));
    }

    #[test]
    fn nodes_carry_the_junctions_on_them() {
        let found = nodes(&parse(LATCH, "DFFR_X", "latch").unwrap());
        let names: Vec<&str> = found.iter().map(|node| node.name.as_str()).collect();
        assert_eq!(names, ["M", "Q"]);
        assert!(found[0].n_diffusion && !found[0].p_diffusion);
        assert!(found[1].n_diffusion && found[1].p_diffusion);
        assert!(found[1].capacitance > found[0].capacitance);
    }

    #[test]
    fn refuses_a_netlist_it_cannot_read() {
        assert!(parse(LATCH, "DFFR_Y", "latch").unwrap_err().to_string().contains("no .subckt DFFR_Y"));
        assert!(parse(&LATCH.replace(".ends DFFR_X\n", ""), "DFFR_X", "latch").unwrap_err().to_string().contains("no .ends"));
        assert!(parse(&LATCH.replace("CLK D RN Q", "CLK D Q RN"), "DFFR_X", "latch").is_err());
        assert!(parse(&LATCH.replace("w=2u", "w=wide"), "DFFR_X", "latch").is_err());
        assert!(parse(&LATCH.replace("w=2u l=0.45u ng=1 m=1", "w=2u l=0.45u ng=1 m=0"), "DFFR_X", "latch").is_err());
        assert!(parse(&LATCH.replace("Cw0 Q VSS 1f", "V1 Q VSS 1"), "DFFR_X", "latch").is_err());
        assert!(read(Path::new("/nonexistent/DFFR_N1.spice"), "DFFR_N1").is_err());
    }

    fn q_wave(levels: &[(f64, f64)]) -> Wave {
        let mut text = String::from(" time v(q)\n");
        for (at, volts) in levels {
            text += &format!(" {at:e} {volts}\n");
        }
        Wave::parse(&text, "q").unwrap()
    }

    /// Q as a flip-flop that works gives it at every whole ns and at every sample: the level of
    /// the next sample. Whole ns stand at their own index up to 46 ns.
    fn working() -> Vec<(f64, f64)> {
        let mut times: Vec<f64> = (0..71).map(f64::from).collect();
        times.extend(samples().iter().map(|sample| sample.at / NS).filter(|at| at.fract() != 0.0));
        times.sort_by(f64::total_cmp);
        let last = samples().last().map_or(false, |sample| sample.high);
        times
            .into_iter()
            .map(|ns| {
                let high = samples().iter().find(|sample| sample.at >= ns * NS * (1.0 - 1e-12)).map_or(last, |sample| sample.high);
                (ns * NS, if high { 3.3 } else { 0.0 })
            })
            .collect()
    }

    /// The level of one input at `at` ns, from the stimulus.
    fn level(pin: &str, at: f64) -> bool {
        let (_, changes) = stimulus().into_iter().find(|(name, _)| *name == pin).unwrap();
        let before = changes.iter().filter(|(time, _)| *time <= at).last();
        before.map_or_else(|| !changes[0].1, |(_, high)| *high)
    }

    #[test]
    fn the_bench_holds_each_value_against_the_other_d_over_a_falling_edge() {
        // the samples after the falling edges at 10 and 20 ns, and D at each edge
        for (edge, sample) in [(10.0, 14.0), (20.0, 24.0)] {
            assert!(!level("CLK", edge + 0.5), "CLK does not fall at {edge} ns");
            let held = samples().iter().find(|found| found.at == sample * NS).unwrap().high;
            assert_ne!(level("D", edge), held, "D at the falling edge at {edge} ns equals the value held");
        }
        // and each is held once as a 1 and once as a 0
        assert_ne!(level("D", 10.0), level("D", 20.0));
    }

    #[test]
    fn a_source_starts_at_the_level_before_its_first_change() {
        assert_eq!(pwl(&[(5.0, true), (10.0, false)], 3.3), "pwl(0 0 5n 0 5.1n 3.3 10n 3.3 10.1n 0)");
        assert_eq!(pwl(&[(0.0, true), (7.0, false)], 3.3), "pwl(0 3.3 7n 3.3 7.1n 0)");
    }

    #[test]
    fn judges_every_sample_to_ten_percent_of_the_rail() {
        assert!(judge(&q_wave(&working()), 3.3, "DFFR_X").is_ok());
        let mut weak = working();
        weak[9].1 = 2.97;
        assert!(judge(&q_wave(&weak), 3.3, "DFFR_X").is_ok());
        weak[9].1 = 2.969;
        assert!(judge(&q_wave(&weak), 3.3, "DFFR_X").unwrap_err().to_string().contains("captured on the rising edge at 5 ns"));
        // the low side: 0.33 V is 10% of 3.3 V, and 0.331 V is past it
        let mut high_low = working();
        high_low[19].1 = 0.33;
        assert!(judge(&q_wave(&high_low), 3.3, "DFFR_X").is_ok());
        high_low[19].1 = 0.331;
        assert!(judge(&q_wave(&high_low), 3.3, "DFFR_X").unwrap_err().to_string().contains("D = 0 captured on the rising edge at 15 ns"));
        let mut stuck = working();
        stuck[39].1 = 3.3;
        assert!(judge(&q_wave(&stuck), 3.3, "DFFR_X").unwrap_err().to_string().contains("RN low"));
        assert!(judge(&q_wave(&working()[..50]), 3.3, "DFFR_X").unwrap_err().to_string().contains("stops"));
    }
}
