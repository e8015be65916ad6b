// ----------------------------------------------------------------------------
// ngspice.rs : decks filled from templates, run in folders
// ----------------------------------------------------------------------------

//! ngspice in batch mode, one run in a folder of its own with one thread.
//! The gm/ID sweeps and the noise model's decks both run through here.

use std::fs;
use std::path::Path;
use std::process::{Child, Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;
use std::thread;
use std::time::{Duration, Instant};

use crate::{create_folder, Error};

/// A run that takes this long has hung; the longest deck takes seconds.
pub const RUN_LIMIT: Duration = Duration::from_secs(600);

// ----------------------------------------------------------------------------
// Templates
// ----------------------------------------------------------------------------

/// The template with every name in double braces filled in. A name that
/// the template lacks, or one left unfilled, is an error in the template,
/// which `what` names.
pub fn fill(template: &str, names: &[(&str, String)], what: &str) -> Result<String, Error> {
    let mut text = template.to_string();
    for (name, value) in names {
        let key = format!("{{{{{name}}}}}");
        if !text.contains(&key) {
            return Err(Error::Simulation(format!("{what} has no {key}")));
        }
        text = text.replace(&key, value);
    }
    if let Some(start) = text.find("{{") {
        let rest: String = text[start..].chars().take(24).collect();
        return Err(Error::Simulation(format!("{what} leaves {rest} unfilled")));
    }
    Ok(text)
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

fn io(path: &Path) -> impl Fn(std::io::Error) -> Error + '_ {
    move |err| Error::Io(format!("{}: {err}", path.display()))
}

/// Empties `folder`, writes `files` (name, text) into it and runs the deck
/// of the first name there, its output in `log`. Fails when ngspice cannot
/// start, ends with a failure, runs past RUN_LIMIT or writes a line that
/// holds the word error. Returns the log's text.
pub fn run_in(folder: &Path, files: &[(String, String)], log: &str) -> Result<String, Error> {
    let Some((deck, _)) = files.first() else {
        return Err(Error::Simulation(format!("{}: no deck to run", folder.display())));
    };
    if folder.exists() {
        fs::remove_dir_all(folder).map_err(io(folder))?;
    }
    create_folder(folder)?;
    for (name, text) in files {
        let path = folder.join(name);
        fs::write(&path, text).map_err(io(&path))?;
    }

    let log_path = folder.join(log);
    let output = fs::File::create(&log_path).map_err(io(&log_path))?;
    let errors = output.try_clone().map_err(io(&log_path))?;
    let child = Command::new("ngspice")
        .args(["-b", deck])
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .stdin(Stdio::null())
        .stdout(output)
        .stderr(errors)
        .spawn()
        .map_err(|err| Error::Simulation(format!("ngspice could not be started: {err}")))?;
    wait(child, &log_path)?;

    let text = fs::read_to_string(&log_path).map_err(io(&log_path))?;
    if let Some(line) = text.lines().find(|line| line.to_ascii_lowercase().contains("error")) {
        return Err(Error::Simulation(format!("{} reports: {}", log_path.display(), line.trim())));
    }
    Ok(text)
}

/// Runs `work` on every item, `workers` at a time, and returns every
/// result in the items' order, or every failure's message.
pub fn each<T: Sync, R: Send>(items: &[T], workers: usize, work: impl Fn(&T) -> Result<R, Error> + Sync) -> Result<Vec<R>, Vec<String>> {
    let next = AtomicUsize::new(0);
    let slots: Mutex<Vec<Option<Result<R, Error>>>> = Mutex::new((0..items.len()).map(|_| None).collect());
    thread::scope(|scope| {
        for _ in 0..workers.clamp(1, items.len().max(1)) {
            scope.spawn(|| loop {
                let index = next.fetch_add(1, Ordering::SeqCst);
                let Some(item) = items.get(index) else {
                    break;
                };
                let result = work(item);
                slots.lock().unwrap()[index] = Some(result);
            });
        }
    });

    let mut done = Vec::new();
    let mut failures = Vec::new();
    for result in slots.into_inner().unwrap().into_iter().flatten() {
        match result {
            Ok(value) => done.push(value),
            Err(e) => failures.push(e.to_string()),
        }
    }
    if failures.is_empty() {
        Ok(done)
    } else {
        Err(failures)
    }
}

/// Waits for ngspice within RUN_LIMIT and kills it past that.
fn wait(mut child: Child, log: &Path) -> Result<(), Error> {
    let deadline = Instant::now() + RUN_LIMIT;
    loop {
        match child.try_wait() {
            Ok(Some(status)) if status.success() => return Ok(()),
            Ok(Some(status)) => {
                return Err(Error::Simulation(format!("ngspice ended with {status}, see {}", log.display())))
            }
            Ok(None) if Instant::now() < deadline => thread::sleep(Duration::from_millis(50)),
            Ok(None) => {
                let _ = child.kill();
                let _ = child.wait();
                return Err(Error::Simulation(format!(
                    "ngspice ran past {} s and was stopped, see {}",
                    RUN_LIMIT.as_secs(),
                    log.display()
                )));
            }
            Err(err) => return Err(Error::Simulation(format!("waiting for ngspice: {err}"))),
        }
    }
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn deck_is_filled_whole() {
        let names = [("a", "1".to_string())];
        assert_eq!(fill("x {{a}} y", &names, "the deck").unwrap(), "x 1 y");
        assert!(fill("x y", &names, "the deck").unwrap_err().to_string().contains("the deck has no {{a}}"));
        assert!(fill("{{a}} {{b}}", &names, "the deck").unwrap_err().to_string().contains("{{b}} unfilled"));
    }

    #[test]
    fn each_keeps_the_order_and_every_failure() {
        let items: Vec<u32> = (0..9).collect();
        let doubled = each(&items, 4, |&n| Ok(2 * n)).unwrap();
        assert_eq!(doubled, (0..9).map(|n| 2 * n).collect::<Vec<_>>());
        let odd = each(&items, 3, |&n| if n % 2 == 1 { Err(Error::Simulation(format!("{n} is odd"))) } else { Ok(n) });
        assert_eq!(odd.unwrap_err(), ["1 is odd", "3 is odd", "5 is odd", "7 is odd"]);
        assert_eq!(each(&[] as &[u32], 2, |&n| Ok(n)).unwrap(), Vec::<u32>::new());
    }

    #[test]
    fn a_run_without_a_deck_fails() {
        let folder = std::env::temp_dir().join(format!("ferry_ngspice_{}", std::process::id()));
        assert!(run_in(&folder, &[], "run.log").unwrap_err().to_string().contains("no deck"));
    }
}
