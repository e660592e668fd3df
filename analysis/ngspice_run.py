"""Batch ngspice runs in the kit's compatibility mode."""

import os
import subprocess
import threading


def run_deck(folder, timeout):
    """Run folder/run.sp into folder/run.log and return ngspice's exit code.

    The kit's models need the HSPICE compatibility mode of ngspice, so each
    folder gets its own start-up file with that mode and one thread.
    """
    code, _ = run_deck_timed(folder, timeout)
    return code


def run_deck_timed(folder, timeout=None):
    """As run_deck, and also the CPU seconds (user and system) that ngspice took.

    With timeout None the run is bounded only by its own analyses.
    """
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)

        # Wait with wait4 for this child's own resource usage; the timer kills only this process.
        timer = threading.Timer(timeout, process.kill) if timeout is not None else None
        if timer:
            timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timed_out = timer is not None and not timer.is_alive()
            if timer:
                timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if timed_out:
        raise subprocess.TimeoutExpired(["ngspice", "-b", "run.sp"], timeout)
    return process.returncode, usage.ru_utime + usage.ru_stime
