"""Runs one command of a project Tcl script in tclsh, for the tests of the measurement code."""
import subprocess


def call(script, command):
    """Sources script, runs command, and returns what it returned as text, or raises with its error."""
    program = (
        f"source {{{script}}}\n"
        f"if {{[catch {{{command}}} result]}} {{\n"
        "    puts stderr $result\n"
        "    exit 1\n"
        "}\n"
        "puts $result\n"
    )
    done = subprocess.run(["tclsh"], input=program, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(done.stderr.strip())
    return done.stdout
