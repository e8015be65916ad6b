// ----------------------------------------------------------------------------
// bench_cells.rs : ferry's cell generation timed for make bench
// ----------------------------------------------------------------------------

//! Run by bench/cell_bench.py as `bench_cells OUT REPETITIONS CELL ...`.
//! The kit is read once before the timed loop, as Magic loads its
//! technology once before bench/magic_pcells.tcl draws.

use std::fs;
use std::path::Path;
use std::process::ExitCode;

use ferry_readout::kit::Kit;
use ferry_readout::{matrix, write_views};

const USAGE: &str = "usage: bench_cells OUT REPETITIONS CELL ...";

/// User and system time of this process in clock ticks.
fn cpu_ticks() -> Result<u64, String> {
    let stat = fs::read_to_string("/proc/self/stat").map_err(|err| format!("/proc/self/stat: {err}"))?;
    let fields: Vec<&str> = match stat.rfind(')') {
        Some(end) => stat[end + 1..].split_whitespace().collect(),
        None => return Err("/proc/self/stat holds no command name".to_string()),
    };

    // utime and stime, fields 14 and 15, counted after the command name
    let ticks = |index: usize| {
        fields
            .get(index)
            .and_then(|field| field.parse::<u64>().ok())
            .ok_or_else(|| format!("/proc/self/stat: no tick count in field {}", index + 3))
    };
    Ok(ticks(11)? + ticks(12)?)
}

fn run(args: &[String]) -> Result<u64, String> {
    let [out, repetitions, cells @ ..] = args else {
        return Err(USAGE.to_string());
    };
    let repetitions: u32 = repetitions
        .parse()
        .ok()
        .filter(|&count| count > 0)
        .ok_or_else(|| format!("REPETITIONS must be a whole number from 1, not {repetitions:?}"))?;
    if cells.is_empty() {
        return Err(USAGE.to_string());
    }
    let kit = Kit::from_env().map_err(|err| err.to_string())?;
    let out = Path::new(out);

    let start = cpu_ticks()?;
    for _ in 0..repetitions {
        for name in cells {
            let cell = matrix::by_name(&kit, name).map_err(|err| format!("{name}: {err}"))?;
            write_views(cell.as_ref(), &kit, out).map_err(|err| format!("{name}: {err}"))?;
        }
    }
    Ok(cpu_ticks()? - start)
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(ticks) => {
            println!("bench_cells: cpu_ticks {ticks}");
            ExitCode::SUCCESS
        }
        Err(message) => {
            eprintln!("bench_cells: {message}");
            ExitCode::FAILURE
        }
    }
}
