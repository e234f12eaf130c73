"""Reads ngspice output for anything that makes a characterization run invalid.

Library specification, §6: a run whose output reports a model parameter error fails, and no
run suppresses that report (the bench's .spiceinit unsets the kit's ng_nomodcheck). Any other
error, failed measurement or unknown warning also fails the run: a figure from a run that
complained is never written.
"""
import re

# BSIM's parameter check prints this header before its warnings and fatal errors.
MODEL_CHECK = [
    re.compile(r"Checking parameters for", re.I),
    re.compile(r"^\s*Fatal:", re.I),
    re.compile(r"model parameter", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown model", re.I),
    re.compile(r"unable to find definition of model", re.I),
]
OTHER_ERRORS = [
    re.compile(r"\berror\b", re.I),
    re.compile(r"\bfailed\b", re.I),
    re.compile(r"singular matrix", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation interrupted", re.I),
    re.compile(r"no such", re.I),
    re.compile(r"not available", re.I),
    re.compile(r"no circuit", re.I),
    re.compile(r"\bwarning\b", re.I),
]
# Warnings the kit's own set-up always prints and that say nothing about this run's figures:
# hsa compatibility mode (the kit's spinit) announces how it treats m= on .subckt lines.
BENIGN = [
    re.compile(r"^Warning: m=xx on \.subckt line will override multiplier m hierarchy!$"),
    # the kit's model files set `.option scale`, and ngspice says so once per file.
    re.compile(r"^option SCALE: Scale is set to 1e-06 for instance and model parameters$"),
]
# Lines that echo a command back (pipe mode prompt) are not output of the run.
PROMPT = re.compile(r"^ngspice \d+ -> ")


class SimulationError(Exception):
    pass


def model_errors(text):
    """Lines that report a model parameter error."""
    out = []
    for line in text.splitlines():
        line = line.rstrip()
        if PROMPT.match(line) or any(p.search(line) for p in BENIGN):
            continue
        if any(p.search(line) for p in MODEL_CHECK):
            out.append(line.strip())
    return out


def problems(text):
    """Every line that makes the run invalid: model parameter errors first, then the rest."""
    out = model_errors(text)
    for line in text.splitlines():
        s = line.rstrip()
        if PROMPT.match(s) or any(p.search(s) for p in BENIGN):
            continue
        if any(p.search(s) for p in MODEL_CHECK):
            continue   # already listed
        if any(p.search(s) for p in OTHER_ERRORS):
            out.append(s.strip())
    return out


def check(text, where):
    """Raise SimulationError naming `where` and the offending lines, if any."""
    bad = problems(text)
    if bad:
        kind = "model parameter error" if model_errors(text) else "ngspice reported a problem"
        raise SimulationError(f"{where}: {kind}:\n  " + "\n  ".join(bad[:20]))
