// ----------------------------------------------------------------------------
// files.rs : output files written whole through scratch names
// ----------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use crate::Error;

fn io_error(path: &Path) -> impl Fn(std::io::Error) -> Error + '_ {
    move |err| Error::Io(format!("{}: {err}", path.display()))
}

/// Scratch name of an output, beside it in the same folder, such as
/// nfet_w1000_l500_nf2.gds.4711.partial. The process id keeps two runs
/// that write one folder from sharing a scratch file.
pub fn scratch_name(path: &Path) -> PathBuf {
    let name = path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
    path.with_file_name(format!("{name}.{}.partial", std::process::id()))
}

// ----------------------------------------------------------------------------
// Staged files
// ----------------------------------------------------------------------------

/// A file written in full under its scratch name and not yet renamed. One
/// dropped before its commit removes its scratch file.
pub struct Staged {
    path: PathBuf,
    scratch: PathBuf,
    committed: bool,
}

impl Staged {
    pub fn path(&self) -> &Path {
        &self.path
    }

    /// Renames the scratch file onto the file's own name, which replaces
    /// an earlier file there in one step.
    pub fn commit(mut self) -> Result<(), Error> {
        fs::rename(&self.scratch, &self.path).map_err(io_error(&self.path))?;
        self.committed = true;
        Ok(())
    }
}

impl Drop for Staged {
    fn drop(&mut self) {
        if !self.committed {
            let _ = fs::remove_file(&self.scratch);
        }
    }
}

/// Writes `bytes` under the scratch name of `path`. Errors name `path`.
pub fn stage(path: &Path, bytes: &[u8]) -> Result<Staged, Error> {
    let staged = Staged { path: path.to_path_buf(), scratch: scratch_name(path), committed: false };
    fs::write(&staged.scratch, bytes).map_err(io_error(path))?;
    Ok(staged)
}

// ----------------------------------------------------------------------------
// Writers
// ----------------------------------------------------------------------------

/// Writes one file through its scratch name. On a failure an earlier file
/// under the name is left as it was.
pub fn write_whole(path: &Path, bytes: &[u8]) -> Result<(), Error> {
    stage(path, bytes)?.commit()
}

/// Writes a set of files that are read together, each through its scratch
/// name, and renames them once all are written. On a failure every file
/// of the set is removed, an earlier one included, so that no mix of old
/// and new files is left to be read as one set.
pub fn write_set(files: &[(PathBuf, Vec<u8>)]) -> Result<(), Error> {
    let mut staged = Vec::new();
    let written = files
        .iter()
        .try_for_each(|(path, bytes)| {
            staged.push(stage(path, bytes)?);
            Ok(())
        })
        .and_then(|()| staged.drain(..).try_for_each(Staged::commit));
    if written.is_err() {
        drop(staged);
        remove_files(files.iter().map(|(path, _)| path.as_path()));
    }
    written
}

/// Removes those of `paths` that are files, and returns them.
pub fn remove_files<'a>(paths: impl IntoIterator<Item = &'a Path>) -> Vec<PathBuf> {
    paths
        .into_iter()
        .filter(|path| path.is_file() && fs::remove_file(path).is_ok())
        .map(Path::to_path_buf)
        .collect()
}

// ----------------------------------------------------------------------------
// Tests
// ----------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("ferry_files_{name}_{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn entries(folder: &Path) -> Vec<String> {
        let entries = fs::read_dir(folder).unwrap();
        let mut names: Vec<String> =
            entries.map(|entry| entry.unwrap().file_name().to_string_lossy().to_string()).collect();
        names.sort();
        names
    }

    #[test]
    fn scratch_name_is_beside_the_file() {
        let scratch = scratch_name(Path::new("out/gds/cell.gds"));
        assert_eq!(scratch.parent(), Some(Path::new("out/gds")));
        assert_eq!(scratch.to_string_lossy(), format!("out/gds/cell.gds.{}.partial", std::process::id()));
    }

    #[test]
    fn whole_write_replaces_the_file_by_rename() {
        let folder = folder("whole");
        let path = folder.join("table.tsv");
        fs::write(&path, "old").unwrap();
        fs::hard_link(&path, folder.join("link")).unwrap();
        write_whole(&path, b"new").unwrap();
        assert_eq!(fs::read_to_string(&path).unwrap(), "new");
        assert_eq!(fs::read_to_string(folder.join("link")).unwrap(), "old");
        assert_eq!(entries(&folder), ["link", "table.tsv"]);
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn failed_whole_write_keeps_the_earlier_file() {
        let folder = folder("whole_failed");
        let path = folder.join("table.tsv");
        fs::create_dir_all(&path).unwrap();
        let text = write_whole(&path, b"new").unwrap_err().to_string();
        assert!(text.starts_with(&path.display().to_string()), "{text}");
        assert!(path.is_dir());
        assert_eq!(entries(&folder), ["table.tsv"]);
        fs::remove_dir_all(&folder).unwrap();
    }

    /// The second of three files cannot be renamed, in first or last place.
    #[test]
    fn failed_set_leaves_none_of_its_files() {
        for blocked in [0, 2] {
            let folder = folder(&format!("set_{blocked}"));
            let paths: Vec<PathBuf> = ["a.spice", "b.gds", "c.lef"].iter().map(|name| folder.join(name)).collect();
            for path in &paths {
                fs::write(path, "earlier").unwrap();
            }
            fs::remove_file(&paths[blocked]).unwrap();
            fs::create_dir_all(&paths[blocked]).unwrap();
            let files: Vec<(PathBuf, Vec<u8>)> = paths.iter().map(|path| (path.clone(), b"new".to_vec())).collect();
            assert!(write_set(&files).is_err());
            let left = entries(&folder);
            let blocked_name = paths[blocked].file_name().unwrap().to_string_lossy().to_string();
            assert_eq!(left, [blocked_name], "blocked {blocked}");
            fs::remove_dir_all(&folder).unwrap();
        }
    }

    #[test]
    fn set_into_a_missing_folder_fails_and_writes_nothing() {
        let folder = folder("set_missing");
        let files = vec![(folder.join("none").join("a.spice"), b"new".to_vec())];
        let text = write_set(&files).unwrap_err().to_string();
        assert!(text.contains("a.spice") && text.contains("No such file"), "{text}");
        assert!(entries(&folder).is_empty());
        fs::remove_dir_all(&folder).unwrap();
    }
}
