import os
import re
import shutil
import signal
import subprocess

TOOL_SECONDS = 300
CRASH = re.compile(r"\b(segmentation fault|aborted|core dumped|bus error|illegal instruction|floating point exception"
                   r"|stack overflow|internal error|assertion .* failed)\b", re.I)
MARK = "@@ "


def crash(done):
    """How a tool run ended abnormally, or None when it finished on its own."""
    if done.returncode < 0:
        try:
            return f"killed by {signal.Signals(-done.returncode).name}"
        except ValueError:
            return f"killed by signal {-done.returncode}"
    # a crash in a tool's child process shows only in its text, with any exit status, 0 included
    if found := CRASH.search(done.stdout + done.stderr):
        return f"{found[0].strip()}, exit {done.returncode}"
    return None


def run(words, where, error, cwd=None, environment=None):
    if not shutil.which(words[0]):
        raise error(f"{where}: {words[0]} is not on PATH")
    try:
        done = subprocess.run(words, capture_output=True, text=True, timeout=TOOL_SECONDS, cwd=cwd,
                              env=os.environ | (environment or {}))
    except subprocess.TimeoutExpired:
        raise error(f"{where}: {words[0]} did not finish within {TOOL_SECONDS} s") from None
    except OSError as failure:
        raise error(f"{where}: {words[0]} cannot be started ({failure.strerror})") from None
    if ended := crash(done):
        raise error(f"{where}: {words[0]} crashed ({ended})")
    return done


def first(lines, pattern):
    return next((line.strip() for line in lines if re.search(pattern, line)), None)


def sta_sections(log, where, error):
    """[(marker words, lines)] of a log split at the marker lines that readback.tcl prints."""
    lines = log.splitlines()
    if flagged := first(lines, r"\b(Warning|Error)\b"):
        raise error(f"{where}: {flagged}")
    sections, current = [], None
    for number, line in enumerate(lines, 1):
        if line.startswith(MARK):
            current = (line[len(MARK):].split(), [])
            sections.append(current)
        elif current is None:
            if line.strip():
                raise error(f"{where}: line {number} comes before any section: {line.strip()}")
        else:
            current[1].append(line)
    if not sections or sections[-1][0] != ["end"]:
        raise error(f"{where}: the log stops before its end marker")
    if sections[-1][1] and any(line.strip() for line in sections[-1][1]):
        raise error(f"{where}: lines follow the end marker")
    return sections[:-1]
