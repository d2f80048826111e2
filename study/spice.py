import os
import shutil
import subprocess


class SpiceError(Exception):
    pass


def prepare(folder, pdk_root):
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)


def run_deck(folder, pdk_root, deck="deck.sp"):
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                            capture_output=True, encoding="utf-8", errors="replace")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as handle:
        handle.write(log)
    if result.returncode:
        raise SpiceError(f"ngspice exited with {result.returncode}; see {folder}/run.log")
    return log
