import shutil
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# built views that the configurations name, so that a copy simulates both drawn blocks
BUILT = ("build/layout/titra_output_stage.gds", "build/extracted/titra_output_stage.merged.spice",
         "build/layout/titra_driver.gds", "build/extracted/titra_driver.merged.spice")


def copy_project(target, built=True):
    """A fresh copy of the project's sources in target, with the drawn stage's built views."""
    target = Path(target)
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for entry in ROOT.iterdir():
        if entry.name in ("build", "spec", ".git"):
            continue
        if entry.is_dir():
            shutil.copytree(entry, target / entry.name, symlinks=True)
        else:
            shutil.copy2(entry, target / entry.name)
    for name in BUILT if built else ():
        source = ROOT / name
        if not source.is_file():
            raise FileNotFoundError(f"{name} is missing; run make extract first")
        (target / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target / name)
