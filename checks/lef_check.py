import os
import re
import shutil
import subprocess
import sys
import tempfile

# guards against a hung tool, and a time-out fails the file
RUN_TIMEOUT = 300

MACRO = re.compile(r"^\s*MACRO\s+\S", re.M)
CREATED = re.compile(r"created .*?\b(\d+) library cells")
FAULT = re.compile(r"\b(WARNING|ERROR)\b")
MASTER = re.compile(r"^lef check master: (\S+) (\d+) (\d+) (\d+) (\d+)$")

SCRIPT = """\
read_lef -tech {tech}
read_lef -library {lef}
set db [ord::get_db]
set dbu [[$db getTech] getDbUnitsPerMicron]
foreach lib [$db getLibs] {{
    foreach master [$lib getMasters] {{
        puts "lef check master: [$master getName] [$master getWidth] [$master getHeight] [llength [$master getMTerms]] $dbu"
    }}
}}
"""


class LefError(Exception):
    pass


def tcl_word(text):
    return '"' + re.sub(r'([\\"$\[\]{}])', r"\\\1", text) + '"'


def readable(path):
    if not os.path.isfile(path):
        raise LefError(f"{path}: no such file")
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            return stream.read()
    except OSError as error:
        raise LefError(f"{path}: cannot read it: {error.strerror}")


# each LEF is read with the technology into its own session, because a second
# library of the same name (build/lef/pixel.lef after lef/pixel.lef) is refused
def load(openroad, tech, path, folder, number):
    text = readable(path)
    script = os.path.join(folder, f"lef_{number}.tcl")
    with open(script, "w") as stream:
        stream.write(SCRIPT.format(tech=tcl_word(os.path.abspath(tech)), lef=tcl_word(os.path.abspath(path))))

    try:
        result = subprocess.run([openroad, "-no_init", "-exit", script], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, errors="replace", timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LefError(f"{path}: openroad gave no answer within {RUN_TIMEOUT} s")
    except OSError as error:
        raise LefError(f"{path}: cannot run openroad: {error.strerror}")

    lines = result.stdout.splitlines()
    masters = [match.groups() for match in map(MASTER.match, lines) if match]
    for line in lines:
        if FAULT.search(line) and not MASTER.match(line):
            raise LefError(f"{path}: {line.strip()}")
    if result.returncode:
        raise LefError(f"{path}: openroad exited with {result.returncode}")

    created = [int(match.group(1)) for match in map(CREATED.search, lines) if match]
    if not created or max(created) < 1:
        raise LefError(f"{path}: openroad reports no library cell created")
    macros = len(MACRO.findall(text))
    if len(masters) != macros:
        raise LefError(f"{path}: {len(masters)} masters loaded from {macros} macros")
    return masters


def main(arguments):
    if len(arguments) < 2:
        print("usage: lef_check.py TECH_LEF LEF [LEF ...]", file=sys.stderr)
        return 2
    tech, paths = arguments[0], arguments[1:]

    openroad = shutil.which("openroad")
    try:
        if openroad is None:
            raise LefError("openroad: not found on PATH")
        readable(tech)
    except LefError as error:
        print(f"lef check: {error}")
        return 1

    failed = 0
    with tempfile.TemporaryDirectory(prefix="lef_check_") as folder:
        for number, path in enumerate(paths):
            try:
                masters = load(openroad, tech, path, folder, number)
            except LefError as error:
                print(f"lef check: {error}")
                failed += 1
                continue
            for name, width, height, pins, dbu in masters:
                scale = int(dbu)
                noun = "pin" if pins == "1" else "pins"
                print(f"lef check: {path}: {name} {int(width) / scale:.3f} x {int(height) / scale:.3f} um, {pins} {noun}")

    if failed:
        return 1
    noun = "file" if len(paths) == 1 else "files"
    print(f"lef check: {len(paths)} {noun} loaded")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
