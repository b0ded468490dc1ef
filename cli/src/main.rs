// elstak command

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use elstak_layout::layout::Cell;
use elstak_layout::template::{ROW_HEIGHT, SITE_WIDTH};
use elstak_char::corner::{read_corners, Kit};
use elstak_char::{figures, flipflop, liberty, qcrit, specify};
use elstak_layout::{cells, gds, lef, Error};

const KIT: &str = "ihp-sg13g2";

const USAGE: &str = "usage: elstak library [--out DIR] [--kit KIT]
       elstak cell FAMILY [--drive N] [--stack on|off] [--spacing UM] [--out DIR] [--kit KIT]
       elstak char [--extracted DIR] [--limits FILE] [--out DIR] [--jobs N] [--cell NAME]... [--corner NAME]
       elstak specify [--lib FILE] [--verilog DIR] [--out DIR]
       elstak datasheet [--lib FILE] [--slow FILE] [--kit-lib FILE] [--out FILE]
       elstak qcrit [--plain FILE] [--stacked FILE] [--corner NAME] [--limits FILE] [--out DIR] [--jobs N]
       elstak qcrit --signoff";

const TYPICAL: &str = "lib/elstak_typ_3p30V_25C.lib";
const SLOW: &str = "lib/elstak_slow_3p30V_125C.lib";
const KIT_TYPICAL: &str = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
/// Each characterised cell beside the kit's thin-oxide cell of the same function.
const KIT_TWINS: [(&str, &str); 3] = [("INV_S1", "sg13g2_inv_1"), ("NAND2_S1", "sg13g2_nand2_1"), ("TIEHI", "sg13g2_tiehi")];
/// The flip-flops and the kit's flip-flop with clear that the datasheet sets beside them.
const KIT_FLIP_FLOPS: [(&str, &str); 2] = [("DFFR_S1", "sg13g2_dfrbp_1"), ("DFFR_N1", "sg13g2_dfrbp_1")];

/// Options of both commands, as given.
#[derive(Debug, Default, PartialEq)]
struct Options {
    family: Option<String>,
    drive: u32,
    stack: Option<bool>,
    spacing_nm: i64,
    out: PathBuf,
}

fn parse(args: &[String], takes_family: bool) -> Result<Options, Error> {
    let mut options = Options { drive: 1, out: PathBuf::from("build"), ..Default::default() };
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        if !arg.starts_with("--") {
            if takes_family && options.family.is_none() {
                options.family = Some(arg.clone());
                continue;
            }
            return Err(Error::new(format!("unexpected argument '{arg}'")));
        }
        let value = rest.next().ok_or_else(|| Error::new(format!("{arg} needs a value")))?;
        match arg.as_str() {
            "--drive" if takes_family => {
                options.drive = value.parse().map_err(|_| Error::new(format!("drive '{value}': not a whole number")))?;
            }
            "--stack" if takes_family => {
                options.stack = Some(match value.as_str() {
                    "on" => true,
                    "off" => false,
                    _ => return Err(Error::new(format!("stack '{value}': must be on or off"))),
                });
            }
            "--spacing" if takes_family => {
                let spacing: f64 = value.parse().map_err(|_| Error::new(format!("spacing '{value}': not a number of um")))?;
                if !spacing.is_finite() || spacing < 0.0 {
                    return Err(Error::new(format!("spacing '{value}': must be a finite number of um, not negative")));
                }
                options.spacing_nm = (spacing * 1000.0).round() as i64;
            }
            "--out" => options.out = PathBuf::from(value),
            "--kit" => {
                if value != KIT {
                    return Err(Error::new(format!("kit '{value}': the library is drawn for {KIT} only")));
                }
            }
            _ => return Err(Error::new(format!("unknown option '{arg}'"))),
        }
    }
    if takes_family && options.family.is_none() {
        return Err(Error::new("cell needs a family name".to_string()));
    }
    Ok(options)
}

/// Options of the characterising commands: each name once, each with a value, none unknown.
fn named(args: &[String], known: &[(&str, &str)]) -> Result<Vec<String>, Error> {
    let mut values: Vec<String> = known.iter().map(|(_, default)| default.to_string()).collect();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        let at = known
            .iter()
            .position(|(name, _)| name == arg)
            .ok_or_else(|| Error::new(format!("unknown option '{arg}'")))?;
        values[at] = rest.next().ok_or_else(|| Error::new(format!("{arg} needs a value")))?.clone();
    }
    Ok(values)
}

fn read_text(path: &Path) -> Result<String, Error> {
    std::fs::read_to_string(path).map_err(|error| Error::new(format!("{}: {error}", path.display())))
}

fn write_text(path: &Path, text: &str) -> Result<(), Error> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| Error::new(format!("{}: {error}", folder.display())))?;
    }
    std::fs::write(path, text).map_err(|error| Error::new(format!("{}: {error}", path.display())))
}

fn read_liberty(path: &Path) -> Result<liberty::Group, Error> {
    liberty::read(&read_text(path)?).map_err(|error| Error::new(format!("{}: {error}", path.display())))
}

/// $PDK_ROOT in a path, from the environment; unset, it is an error.
fn expand(path: &str) -> Result<PathBuf, Error> {
    if !path.contains("$PDK_ROOT") {
        return Ok(PathBuf::from(path));
    }
    let root = std::env::var("PDK_ROOT").map_err(|_| Error::new(format!("{path}: PDK_ROOT is not set")))?;
    Ok(PathBuf::from(path.replace("$PDK_ROOT", &root)))
}

fn characterise(args: &[String]) -> Result<(), Error> {
    // take out each --cell, which may come more than once
    let mut cells = Vec::new();
    let mut rest = Vec::new();
    let mut given = args.iter();
    while let Some(arg) = given.next() {
        if arg == "--cell" {
            // an option in its place is not a cell's name
            cells.push(given.next().filter(|name| !name.starts_with('-')).ok_or_else(|| Error::new("--cell needs a value"))?.clone());
        } else {
            rest.push(arg.clone());
        }
    }
    let cores = elstak_char::pool::cores().to_string();
    let values = named(
        &rest,
        &[("--extracted", "build/extracted"), ("--limits", "signoff/elstak.limits.toml"), ("--out", "build"), ("--jobs", &cores), ("--corner", "")],
    )?;
    let workers: usize = values[3].parse().ok().filter(|count| *count > 0).ok_or_else(|| Error::new(format!("jobs '{}': not a count above 0", values[3])))?;
    let options = elstak_char::Options {
        extracted: PathBuf::from(&values[0]),
        limits: PathBuf::from(&values[1]),
        out: PathBuf::from(&values[2]),
        workers,
        ngspice: "ngspice".to_string(),
        pdk_root: std::env::var("PDK_ROOT").ok(),
        cells,
        corner: Some(values[4].clone()).filter(|corner| !corner.is_empty()),
    };
    for (path, largest) in elstak_char::characterise(&options)? {
        println!("wrote {}: {largest}", path.display());
    }
    Ok(())
}

fn write_specify(args: &[String]) -> Result<(), Error> {
    let values = named(args, &[("--lib", TYPICAL), ("--verilog", "cells"), ("--out", "build/verilog")])?;
    let library = read_liberty(Path::new(&values[0]))?;
    let folder = Path::new(&values[1]);
    let mut models: Vec<PathBuf> = std::fs::read_dir(folder)
        .map_err(|error| Error::new(format!("{}: {error}", folder.display())))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|ext| ext == "v"))
        .collect();
    models.sort();
    // every library cell needs its model; a model of a cell that the Liberty lacks keeps no block
    for cell in cells::library()? {
        if !models.iter().any(|path| path.file_stem().is_some_and(|stem| *stem == *cell.name)) {
            return Err(Error::new(format!("{}: no Verilog model {}.v", folder.display(), cell.name)));
        }
    }
    for source_path in &models {
        let name = source_path.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
        let source = read_text(source_path)?;
        let block = match library.named("cell", &name) {
            Some(_) => specify::block(&library, &name, &values[0])?,
            None => {
                println!("{name}: not in {}, so its model has no specify block", values[0]);
                None
            }
        };
        let text = specify::replace(&source, block.as_deref(), &source_path.display().to_string())?;
        let path = Path::new(&values[2]).join(format!("{name}.v"));
        write_text(&path, &text)?;
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn write_datasheet(args: &[String]) -> Result<(), Error> {
    let values = named(args, &[("--lib", TYPICAL), ("--slow", SLOW), ("--kit-lib", KIT_TYPICAL), ("--out", "build/doc/figures.rst")])?;
    let typical = read_liberty(Path::new(&values[0]))?;
    let slow = read_liberty(Path::new(&values[1]))?;
    let kit = read_liberty(&expand(&values[2])?)?;
    let source = format!("{}, {} and {}", values[0], values[1], values[2]);
    let mut text = figures::datasheet(&typical, &slow, &kit, &KIT_TWINS, &source)?;
    text += "\n";
    text += &figures::flip_flop_datasheet(&typical, &slow, &kit, &KIT_FLIP_FLOPS)?;
    write_text(Path::new(&values[3]), &text)?;
    println!("wrote {}", values[3]);
    Ok(())
}

/// The critical-charge bench on DFFR_N1 and DFFR_S1: from signoff's environment, or from two
/// netlists at a corner of the specification.
fn critical_charge(args: &[String]) -> Result<(), Error> {
    let cores = elstak_char::pool::cores().to_string();
    let kit = || Kit::find(std::env::var("PDK_ROOT").ok().as_deref());
    let (setup, plain, stacked, workers) = if args == ["--signoff"] {
        let variable = |name: &str| std::env::var(name).map_err(|_| Error::new(format!("{name} is not set: --signoff runs under signoff")));
        let netlist = PathBuf::from(variable("SIGNOFF_NETLIST")?);
        let vdd: f64 = variable("SIGNOFF_VDD")?.parse().map_err(|_| Error::new("SIGNOFF_VDD is not a number"))?;
        let setup = qcrit::Setup {
            header: read_text(Path::new(&variable("SIGNOFF_HEADER")?))?,
            spiceinit: kit()?.spiceinit(),
            vdd,
            folder: PathBuf::from(variable("SIGNOFF_DIR")?),
            ngspice: "ngspice".to_string(),
        };
        (setup, flipflop::read(&netlist, "DFFR_N1")?, flipflop::read(&netlist, "DFFR_S1")?, elstak_char::pool::cores())
    } else {
        let values = named(
            args,
            &[
                ("--plain", "cells/DFFR_N1.spice"),
                ("--stacked", "cells/DFFR_S1.spice"),
                ("--corner", "tt"),
                ("--limits", "signoff/elstak.limits.toml"),
                ("--out", "build/qcrit"),
                ("--jobs", &cores),
            ],
        )?;
        let corner = read_corners(Path::new(&values[3]))?
            .into_iter()
            .find(|corner| corner.name == values[2])
            .ok_or_else(|| Error::new(format!("corner '{}': the specification has no such corner", values[2])))?;
        let kit = kit()?;
        let header = corner.header(&kit);
        let workers: usize = values[5].parse().ok().filter(|count| *count > 0).ok_or_else(|| Error::new(format!("jobs '{}': not a count above 0", values[5])))?;
        let setup = qcrit::Setup {
            header,
            spiceinit: kit.spiceinit(),
            vdd: corner.vdd,
            folder: Path::new(&values[4]).join(&corner.name),
            ngspice: "ngspice".to_string(),
        };
        (setup, flipflop::read(Path::new(&values[0]), "DFFR_N1")?, flipflop::read(Path::new(&values[1]), "DFFR_S1")?, workers)
    };
    let (plain, stacked) = qcrit::bench(&setup, &plain, &stacked, workers)?;
    let summary = qcrit::summary(&plain, &stacked)?;
    write_text(&setup.folder.join("qcrit.txt"), &(summary.clone() + &qcrit::table(&plain) + &qcrit::table(&stacked)))?;
    write_text(&setup.folder.join("strikes.txt"), &(qcrit::record(&plain, setup.vdd) + &qcrit::record(&stacked, setup.vdd)))?;
    print!("{summary}");
    Ok(())
}

fn write_cell(cell: &Cell, out: &Path) -> Result<(), Error> {
    let gds_path = out.join("gds").join(format!("{}.gds", cell.name));
    let lef_path = out.join("lef").join(format!("{}.lef", cell.name));
    gds::write(cell, &gds_path)?;
    lef::write(&lef::abstract_view(cell), &lef_path)?;
    let area = cell.width() as f64 * ROW_HEIGHT as f64 / 1e6;
    println!("{:<8} {:>3} sites {:>8.2} um2  {}  {}", cell.name, cell.width() / SITE_WIDTH, area, gds_path.display(), lef_path.display());
    Ok(())
}

fn make_folders(out: &Path) -> Result<(), Error> {
    for folder in ["gds", "lef"] {
        let path = out.join(folder);
        std::fs::create_dir_all(&path).map_err(|error| Error::new(format!("{}: {error}", path.display())))?;
    }
    Ok(())
}

fn run(args: &[String]) -> Result<(), Error> {
    let (command, rest) = args.split_first().ok_or_else(|| Error::new(USAGE))?;
    match command.as_str() {
        "library" => {
            let options = parse(rest, false)?;
            let library = cells::library()?;
            make_folders(&options.out)?;
            for cell in &library {
                write_cell(cell, &options.out)?;
            }
            let site_path = options.out.join("lef").join("site.lef");
            lef::write(&lef::site(), &site_path)?;
            println!("site     {}", site_path.display());
            Ok(())
        }
        "cell" => {
            let options = parse(rest, true)?;
            let family = options.family.as_deref().unwrap_or_default();
            let cell = cells::draw(family, options.drive, options.stack, options.spacing_nm)?;
            make_folders(&options.out)?;
            write_cell(&cell, &options.out)
        }
        "char" => characterise(rest),
        "specify" => write_specify(rest),
        "datasheet" => write_datasheet(rest),
        "qcrit" => critical_charge(rest),
        "help" | "--help" | "-h" => {
            println!("{USAGE}");
            Ok(())
        }
        _ => Err(Error::new(format!("unknown command '{command}'\n{USAGE}"))),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("elstak: {error}");
            ExitCode::FAILURE
        }
    }
}
