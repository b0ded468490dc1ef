// elstak command

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use elstak_layout::layout::Cell;
use elstak_layout::template::{ROW_HEIGHT, SITE_WIDTH};
use elstak_layout::{cells, gds, lef, Error};

const KIT: &str = "ihp-sg13g2";

const USAGE: &str = "usage: elstak library [--out DIR] [--kit KIT]
       elstak cell FAMILY [--drive N] [--stack on|off] [--spacing UM] [--out DIR] [--kit KIT]";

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
