"""Batch ngspice runs in the kit's compatibility mode."""

import os
import subprocess


def run_deck(folder, timeout):
    """Run folder/run.sp into folder/run.log and return ngspice's exit code.

    The kit's models need the HSPICE compatibility mode of ngspice, so each
    folder gets its own start-up file with that mode and one thread.
    """
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT, timeout=timeout, env=environment)
    return done.returncode
