import math
import re
import subprocess

ERROR_PATTERNS = (
    re.compile(r"error", re.IGNORECASE),
    re.compile(r"aborted", re.IGNORECASE),
    re.compile(r"doanalyses", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown (?:sub)?circuit|unknown model|unknown parameter", re.IGNORECASE),
    re.compile(r"no such (?:vector|file)", re.IGNORECASE),
    re.compile(r"cannot open|can't open|can't find", re.IGNORECASE),
    re.compile(r"undefined", re.IGNORECASE),
    re.compile(r"redefinition", re.IGNORECASE),
)

VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

TEMP_LINE = re.compile(r"Doing analysis at TEMP\s*=\s*([-+0-9.eE]+)")

STARTUP_COMMANDS = (
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set num_threads=1",
    "set numdgt=10",
    "set wr_singlescale",
    "set wr_vecnames",
)

# Commands a session may send, so a typo cannot pass as an ngspice no-op
COMMAND_WORDS = {"set", "source", "alterparam", "reset", "option", "tran", "wrdata", "destroy", "print", "echo"}


class SimulationError(RuntimeError):
    pass


def check_lines(lines, command=""):
    for line in lines:
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise SimulationError(f"ngspice reported '{line.strip()}' after '{command}'")


class OutputEnded(SimulationError):
    def __init__(self, tag, lines):
        tail = " | ".join(line.strip() for line in lines[-3:] if line.strip())
        super().__init__(f"ngspice output ended before {tag}" + (f", last said: {tail}" if tail else ""))
        self.lines = lines


def read_until(stream, tag):
    lines = []
    while True:
        line = stream.readline()
        if line == "":
            raise OutputEnded(tag, lines)
        if line.strip() == tag:
            return lines
        lines.append(line.rstrip("\n"))


def parse_values(lines, names):
    found = {}
    for line in lines:
        match = VALUE_LINE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    values = []
    for name in names:
        key = name.lower()
        if key not in found:
            raise SimulationError(f"no value for {name} in ngspice output")
        values.append(found[key])
    return values


def analysis_temperatures(lines):
    return [float(match.group(1)) for match in map(TEMP_LINE.search, lines) if match]


def check_temperature(lines, wanted):
    """Every analysis in lines ran at the wanted temperature, and there was one."""
    seen = analysis_temperatures(lines)
    if not seen:
        raise SimulationError(f"no analysis temperature reported, wanted {wanted:g} C")
    wrong = [temp for temp in seen if not math.isclose(temp, wanted, abs_tol=1e-6)]
    if wrong:
        raise SimulationError(f"analysis ran at {wrong[0]:g} C, wanted {wanted:g} C")


class Session:
    """One ngspice process in pipe mode, one command at a time.

    Each command is followed by an echo of a numbered tag, and the reply is
    everything ngspice printed before that tag.
    """

    def __init__(self, log_path, cwd=None, program="ngspice"):
        self.log = open(log_path, "a")
        self.count = 0
        try:
            self.process = subprocess.Popen(
                [program, "-p"], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, text=True, bufsize=1, cwd=cwd)
        except OSError as error:
            self.log.close()
            raise SimulationError(f"cannot start {program}: {error}") from error
        for command in STARTUP_COMMANDS:
            self.run(command)

    def run(self, command):
        word = command.split()[0].lower() if command.strip() else ""
        if word not in COMMAND_WORDS:
            raise SimulationError(f"command '{command}' is not one a session sends")
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice exited with code {self.process.returncode}")

        self.count += 1
        tag = f"__done_{self.count}__"
        try:
            self.process.stdin.write(f"{command}\necho {tag}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SimulationError(f"ngspice closed its input: {error}") from error

        self.log.write(f"> {command}\n")
        try:
            lines = read_until(self.process.stdout, tag)
        except OutputEnded as error:
            self.log.write("".join(line + "\n" for line in error.lines))
            self.log.flush()
            raise
        self.log.write("".join(line + "\n" for line in lines))
        self.log.flush()
        check_lines(lines, command)
        return lines

    def values(self, *names):
        return parse_values(self.run("print " + " ".join(names)), names)

    def value(self, name):
        return self.values(name)[0]

    def alter(self, params):
        for name, value in params.items():
            text = f"{value:.12g}" if isinstance(value, float) else f"{value}"
            self.run(f"alterparam {name}={text}")

    def transient(self, step, stop, temperature, max_step=None):
        """Cold transient from zero (uic) at a temperature that must take effect.

        ngspice's reset puts back the deck's .temp, so the temperature is set
        again right before every run.
        """
        self.run(f"option temp={temperature:g}")
        lines = self.run(f"tran {step:.6g} {stop:.9g} 0 {max_step or step:.6g} uic")
        check_temperature(lines, temperature)
        return lines

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False
