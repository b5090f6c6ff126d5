//! The elemure command

use std::env;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use elemure::emit;
use elemure::kit::Kit;
use elemure::library;
use elemure::lint::{self, LintError};

const USAGE: &str = "usage:
  elemure build [--out FOLDER] [--kit KIT]      write every view of every cell (default build/, ihp-sg13g2)
  elemure lint NETLIST [--top CELL] [--min N]   check the floating gates of a SPICE netlist
  elemure coupling NETLIST --net NET [--top CELL]
                                                print each floating gate's capacitance to a net";

fn main() -> ExitCode {
    let arguments: Vec<String> = env::args().skip(1).collect();
    let result = match arguments.first().map(String::as_str) {
        Some("build") => build(&arguments[1..]),
        Some("lint") => lint_netlist(&arguments[1..]),
        Some("coupling") => coupling(&arguments[1..]),
        Some("help") | Some("--help") | Some("-h") => {
            println!("{USAGE}");
            Ok(())
        }
        _ => Err(format!("unknown or missing command\n{USAGE}")),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("elemure: {message}");
            ExitCode::FAILURE
        }
    }
}

/// File names and `--name value` pairs of one command line.
type Arguments = (Vec<String>, Vec<(String, String)>);

/// Read `--name value` options; anything else is an error.
fn options(arguments: &[String], names: &[&str]) -> Result<Arguments, String> {
    let mut positional = Vec::new();
    let mut pairs = Vec::new();
    let mut index = 0;
    while index < arguments.len() {
        let argument = &arguments[index];
        if let Some(name) = argument.strip_prefix("--") {
            if !names.contains(&name) {
                return Err(format!("unknown option {argument}\n{USAGE}"));
            }
            let value = arguments
                .get(index + 1)
                .ok_or_else(|| format!("option {argument} needs a value"))?;
            pairs.push((name.to_string(), value.clone()));
            index += 2;
        } else {
            positional.push(argument.clone());
            index += 1;
        }
    }
    Ok((positional, pairs))
}

fn option<'a>(pairs: &'a [(String, String)], name: &str) -> Option<&'a str> {
    pairs
        .iter()
        .rev()
        .find(|(key, _)| key == name)
        .map(|(_, value)| value.as_str())
}

fn build(arguments: &[String]) -> Result<(), String> {
    let (positional, pairs) = options(arguments, &["out", "kit"])?;
    if !positional.is_empty() {
        return Err(format!("build takes no file names\n{USAGE}"));
    }
    let out = PathBuf::from(option(&pairs, "out").unwrap_or("build"));
    let kit = option(&pairs, "kit").unwrap_or("ihp-sg13g2");
    let kit = Kit::load(kit).map_err(|error| error.to_string())?;

    // Build every view in memory, and lint each SPICE view against the cell's declared gates,
    // before writing any
    let mut cells = Vec::new();
    for fg in library::floating_gate_cells(&kit).map_err(|error| error.to_string())? {
        let cell = fg.build(&kit).map_err(|error| error.to_string())?;
        let design = emit::design_parameters(&cell.name, &fg.designed_weights());
        cells.push((cell, Some(design)));
    }
    cells.push((
        library::device_cell(&kit).map_err(|error| error.to_string())?,
        None,
    ));
    for cell in library::matched_cells(&kit).map_err(|error| error.to_string())? {
        cells.push((cell, None));
    }

    let mut views = Vec::new();
    for (cell, design) in cells {
        let spice = emit::spice(&cell).map_err(|error| error.to_string())?;
        let report = lint::check_cell(&cell).map_err(|error| match error {
            LintError::Declaration { .. } => error.to_string(),
            other => format!("{}: {other}", cell.name),
        })?;
        if !report.passed() {
            return Err(format!(
                "{} fails the floating-gate check:\n{report}",
                cell.name
            ));
        }
        let gds = emit::gds(&cell, &kit.layers).map_err(|error| error.to_string())?;
        let lef = emit::lef(&cell, &kit).map_err(|error| error.to_string())?;
        let cdl = emit::cdl(&cell).map_err(|error| error.to_string())?;
        views.push((cell.name.clone(), spice, gds, lef, cdl, design));
    }

    for (name, spice, gds, lef, cdl, design) in &views {
        write(&out.join("cdl").join(format!("{name}.cdl")), cdl.as_bytes())?;
        if let Some(design) = design {
            write(
                &out.join("design").join(format!("{name}.sp")),
                design.as_bytes(),
            )?;
        }
        write(
            &out.join("spice").join(format!("{name}.spice")),
            spice.as_bytes(),
        )?;
        write(&out.join("lef").join(format!("{name}.lef")), lef.as_bytes())?;
        emit::write_gds(&out.join("gds").join(format!("{name}.gds")), gds)
            .map_err(|error| error.to_string())?;
        println!("elemure: wrote {name} under {}", out.display());
    }
    Ok(())
}

fn write(path: &Path, bytes: &[u8]) -> Result<(), String> {
    emit::write_atomic(path, bytes).map_err(|error| error.to_string())
}

fn lint_netlist(arguments: &[String]) -> Result<(), String> {
    let (positional, pairs) = options(arguments, &["top", "min"])?;
    let [path] = positional.as_slice() else {
        return Err(format!("lint takes one netlist\n{USAGE}"));
    };
    let minimum = match option(&pairs, "min") {
        Some(text) => text
            .parse::<usize>()
            .map_err(|_| format!("--min needs a count, not '{text}'"))?,
        None => 0,
    };
    let text = std::fs::read_to_string(path)
        .map_err(|error| format!("cannot read netlist {path}: {error}"))?;
    let report = lint::check_floating_gates_min(&text, option(&pairs, "top"), minimum)
        .map_err(|error| format!("{path}: {error}"))?;
    println!("{report}");
    if report.passed() {
        Ok(())
    } else {
        Err(format!("{path}: floating-gate check failed"))
    }
}

fn coupling(arguments: &[String]) -> Result<(), String> {
    let (positional, pairs) = options(arguments, &["net", "top"])?;
    let [path] = positional.as_slice() else {
        return Err(format!("coupling takes one netlist\n{USAGE}"));
    };
    let net = option(&pairs, "net").ok_or_else(|| format!("coupling needs --net\n{USAGE}"))?;
    let text = std::fs::read_to_string(path)
        .map_err(|error| format!("cannot read netlist {path}: {error}"))?;
    let gates = lint::coupling(&text, option(&pairs, "top"), net)
        .map_err(|error| format!("{path}: {error}"))?;
    for (gate, femtofarads) in gates {
        println!("{gate} to {net}: {femtofarads:.4} fF");
    }
    Ok(())
}
