// Shift registers of each flip-flop timed in OpenSTA

mod common;

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use common::{root, settle_misses};

const FLIP_FLOPS: [&str; 2] = ["DFFR_N1", "DFFR_S1"];
const CORNERS: [(&str, &str); 2] = [("tt", "lib/elstak_typ_3p30V_25C.lib"), ("ss", "lib/elstak_slow_3p30V_125C.lib")];
/// Clock slews in ns: the ends and the middle of the constraint index.
const CLOCK_SLEWS: [f64; 3] = [0.02, 0.5, 4.0];
const STAGES: usize = 4;
const PERIOD: f64 = 50.0;
const PREFIX: &str = "plan:char:shift_register:";
const CASE: &str = "tests/cases/shift_register/hold_above_clock_to_q.lib";

/// The hold slacks in ps at the D of one stage, for D rising and D falling.
#[derive(Debug)]
struct Hold {
    stage: usize,
    rise: f64,
    fall: f64,
}

impl Hold {
    fn worst(&self) -> f64 {
        self.rise.min(self.fall)
    }
}

fn folder(label: &str) -> PathBuf {
    root().join("build/char/tests/shift_register").join(label)
}

fn clock_slew_ps(clock_slew: f64) -> u32 {
    (clock_slew * 1000.0).round() as u32
}

// Run files

fn netlist(cell: &str) -> String {
    let mut text = String::from("module shift_register (clk, din, dout);\n  input clk;\n  input din;\n  output dout;\n  wire high;\n");
    for stage in 1..STAGES {
        text += &format!("  wire q{stage};\n");
    }
    text += "  TIEHI tie (.Y(high));\n";
    for stage in 1..=STAGES {
        let d = if stage == 1 { "din".to_string() } else { format!("q{}", stage - 1) };
        let q = if stage == STAGES { "dout".to_string() } else { format!("q{stage}") };
        text += &format!("  {cell} stage{stage} (.CLK(clk), .D({d}), .RN(high), .Q({q}));\n");
    }
    text + "endmodule\n"
}

fn constraints(clock_slew: f64) -> String {
    format!(
        "create_clock -name clk -period {PERIOD} [get_ports clk]\n\
         set_clock_transition {clock_slew} [get_clocks clk]\n\
         set_input_delay 0 -clock clk [get_ports din]\n\
         set_output_delay 0 -clock clk [get_ports dout]\n"
    )
}

/// The script prints one line `hold stageN RISE FALL` per internal D, in ns. It sets the
/// command units to ns itself so that neither the SDC nor the slacks follow the Liberty's time
/// unit. Any warning of check_setup, such as an unconstrained endpoint, fails the run.
fn script(liberty: &Path, folder: &Path) -> String {
    let stages: Vec<String> = (2..=STAGES).map(|stage| stage.to_string()).collect();
    let ends: Vec<String> = (2..=STAGES).map(|stage| format!("stage{stage}/D")).collect();
    let folder = folder.display();
    [
        format!("read_liberty {{{}}}", liberty.display()),
        format!("read_verilog {{{folder}/shift_register.v}}"),
        "link_design shift_register".to_string(),
        "set_cmd_units -time ns".to_string(),
        format!("read_sdc {{{folder}/shift_register.sdc}}"),
        "check_setup -verbose".to_string(),
        format!(
            "report_checks -path_delay min -to [get_pins {{{}}}] -group_path_count {} -endpoint_path_count 1 -fields {{slew cap}} -digits 4 > {{{folder}/hold.rpt}}",
            ends.join(" "),
            STAGES - 1
        ),
        format!("foreach stage {{{}}} {{", stages.join(" ")),
        "  set pin [get_pins stage$stage/D]".to_string(),
        "  puts \"hold stage$stage [get_property $pin slack_min_rise] [get_property $pin slack_min_fall]\"".to_string(),
        "}".to_string(),
    ]
    .join("\n")
        + "\n"
}

// Timing

/// The hold slacks of stages 2 to 4 of a shift register of `cell` under `liberty` at a clock
/// slew in ns. The run files go to `folder`.
fn time(cell: &str, liberty: &Path, clock_slew: f64, folder: &Path) -> Result<Vec<Hold>, String> {
    // Refuse a missing Liberty
    if !liberty.is_file() {
        return Err(format!("{}: no such Liberty file", liberty.display()));
    }

    // Write the run files
    std::fs::create_dir_all(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let files = [("shift_register.v", netlist(cell)), ("shift_register.sdc", constraints(clock_slew)), ("run.tcl", script(liberty, folder))];
    for (name, text) in &files {
        let path = folder.join(name);
        std::fs::write(&path, text).map_err(|error| format!("{}: {error}", path.display()))?;
    }

    // Run OpenSTA
    let run = folder.join("run.tcl");
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&run)
        .stdin(Stdio::null())
        .output()
        .map_err(|error| format!("sta: cannot run OpenSTA ({error}); it must be on PATH"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    let mut complaints: Vec<&str> = text.lines().filter(|line| line.starts_with("Error") || line.starts_with("Warning")).collect();
    if !output.status.success() || !complaints.is_empty() {
        if complaints.is_empty() {
            complaints.extend(text.lines().rev().find(|line| !line.trim().is_empty()));
        }
        return Err(format!("sta {}: {}: {}", run.display(), output.status, complaints.join("; ")));
    }

    // Read the slacks
    parse_holds(&text).map_err(|error| format!("sta {}: {error}", run.display()))
}

/// Reads the `hold` lines of the script. Every line must be one, each internal stage must
/// appear once, and a slack that is not finite means an unconstrained endpoint.
fn parse_holds(text: &str) -> Result<Vec<Hold>, String> {
    let mut holds: Vec<Hold> = Vec::new();
    for line in text.lines().filter(|line| !line.trim().is_empty()) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        let ["hold", stage, rise, fall] = fields.as_slice() else { return Err(format!("unparsed line {line:?}")) };
        let stage: usize = stage.strip_prefix("stage").and_then(|number| number.parse().ok()).ok_or_else(|| format!("unparsed line {line:?}"))?;
        let slack = |field: &str| -> Result<f64, String> {
            let value: f64 = field.parse().map_err(|_| format!("unparsed line {line:?}"))?;
            if !value.is_finite() {
                return Err(format!("stage{stage}/D is unconstrained: {line:?}"));
            }
            Ok(value * 1000.0)
        };
        let hold = Hold { stage, rise: slack(rise)?, fall: slack(fall)? };
        if !(2..=STAGES).contains(&stage) || holds.iter().any(|seen| seen.stage == stage) {
            return Err(format!("unexpected or repeated stage in {line:?}"));
        }
        holds.push(hold);
    }
    if holds.len() != STAGES - 1 {
        return Err(format!("{} stages reported, not {}", holds.len(), STAGES - 1));
    }
    holds.sort_by_key(|hold| hold.stage);
    Ok(holds)
}

fn report(cell: &str, corner: &str, clock_slew: f64, holds: &[Hold]) {
    for hold in holds {
        println!(
            "{cell} {corner} clock slew {} ps stage{}: hold slack {:.1} ps (D rise {:.1} ps, D fall {:.1} ps)",
            clock_slew_ps(clock_slew),
            hold.stage,
            hold.worst(),
            hold.rise,
            hold.fall
        );
    }
}

/// A miss for each stage without a positive hold slack.
fn misses(cell: &str, corner: &str, clock_slew: f64, holds: &[Hold]) -> Vec<(String, String)> {
    let clock = clock_slew_ps(clock_slew);
    let mut found = Vec::new();
    for hold in holds.iter().filter(|hold| hold.worst() <= 0.0) {
        let key = format!("{PREFIX}{cell}:{corner}:c{clock}:stage{}", hold.stage);
        let line = format!(
            "{cell} at {corner}, {clock_slew} ns clock slew: stage{} Q to stage{} D has a hold slack of {:.1} ps",
            hold.stage - 1,
            hold.stage,
            hold.worst()
        );
        found.push((key, line));
    }
    found
}

// Tests

#[test]
fn every_stage_of_each_flip_flop_holds_at_both_corners() {
    let mut all = Vec::new();
    for cell in FLIP_FLOPS {
        for (corner, file) in CORNERS {
            for clock_slew in CLOCK_SLEWS {
                let label = format!("{cell}_{corner}_c{}", clock_slew_ps(clock_slew));
                let holds = time(cell, &root().join(file), clock_slew, &folder(&label)).unwrap_or_else(|error| panic!("{error}"));
                report(cell, corner, clock_slew, &holds);
                all.extend(misses(cell, corner, clock_slew, &holds));
            }
        }
    }
    println!("{} stages without a positive hold slack", all.len());
    settle_misses(PREFIX, &all);
}

#[test]
fn a_hold_raised_above_clock_to_q_fails_every_stage() {
    for clock_slew in CLOCK_SLEWS {
        let label = format!("case_c{}", clock_slew_ps(clock_slew));
        let holds = time("DFFR_N1", &root().join(CASE), clock_slew, &folder(&label)).unwrap_or_else(|error| panic!("{error}"));
        report("DFFR_N1", "case", clock_slew, &holds);
        let found = misses("DFFR_N1", "case", clock_slew, &holds);
        assert_eq!(found.len(), STAGES - 1, "{found:?}");
        for hold in &holds {
            assert!((hold.worst() + 200.0).abs() < 0.5, "stage{}: {:.1} ps, not -200 ps", hold.stage, hold.worst());
        }
    }
}

#[test]
fn a_flip_flop_missing_from_the_liberty_fails_with_openstas_warning() {
    let error = time("DFFR_S1", &root().join(CASE), 0.5, &folder("case_no_DFFR_S1")).unwrap_err();
    println!("{error}");
    assert!(error.contains("DFFR_S1 not found"), "{error}");
}

#[test]
fn a_missing_liberty_fails_with_one_line_naming_it() {
    let liberty = root().join("lib/elstak_none.lib");
    let error = time("DFFR_N1", &liberty, 0.5, &folder("missing")).unwrap_err();
    println!("{error}");
    assert_eq!(error.lines().count(), 1, "{error}");
    assert!(error.contains(&liberty.display().to_string()), "{error}");
}

#[test]
fn garbled_or_unconstrained_output_is_an_error() {
    let good = "hold stage2 -0.044204 0.120000\nhold stage3 0.1 0.2\nhold stage4 0.1 0.2\n";
    assert_eq!(parse_holds(good).unwrap().len(), 3);
    for (text, expected) in [
        ("hold stage2 -0.04 0.12\nhold stage3 0.1 0,2\nhold stage4 0.1 0.2\n", "unparsed line"),
        ("hold stage2 -0.04 0.12\nslack stage3 0.1 0.2\nhold stage4 0.1 0.2\n", "unparsed line"),
        ("hold stage2 -0.04 0.12\nhold stage3 0.1\nhold stage4 0.1 0.2\n", "unparsed line"),
        ("hold stage2 -0.04 0.12\nhold stage3 INF INF\nhold stage4 0.1 0.2\n", "unconstrained"),
        ("hold stage2 -0.04 0.12\nhold stage2 0.1 0.2\nhold stage4 0.1 0.2\n", "repeated"),
        ("hold stage2 -0.04 0.12\nhold stage4 0.1 0.2\n", "2 stages reported"),
        ("", "0 stages reported"),
    ] {
        let error = parse_holds(text).unwrap_err();
        assert!(error.contains(expected), "{text:?}: {error}");
    }
}

#[test]
fn the_worst_of_rise_and_fall_is_taken_in_either_order() {
    let rise_worse = parse_holds("hold stage2 -0.044 0.120\nhold stage3 0.1 0.2\nhold stage4 0.1 0.2\n").unwrap();
    let fall_worse = parse_holds("hold stage2 0.120 -0.044\nhold stage3 0.2 0.1\nhold stage4 0.1 0.2\n").unwrap();
    for holds in [&rise_worse, &fall_worse] {
        assert!((holds[0].worst() + 44.0).abs() < 1e-9, "{holds:?}");
        assert!((holds[1].worst() - 100.0).abs() < 1e-9, "{holds:?}");
    }
    let found = misses("DFFR_N1", "tt", 0.5, &fall_worse);
    assert_eq!(found.len(), 1);
    assert_eq!(found[0].0, "plan:char:shift_register:DFFR_N1:tt:c500:stage2");
}
