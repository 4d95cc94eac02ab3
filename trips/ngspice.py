import hashlib
import json
import math
import os
import re
import shutil
import stat
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from typing import NamedTuple

from trips.kit import kit_root

STALL_FACTOR = 50
POLL_SECONDS = 0.1
FAILURE_PATTERNS = (
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"\bfatal\b", re.IGNORECASE),
)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
POINT_MARK = re.compile(r"^\s*trips point (\S+)\s*$")


def available_cores():
    """Cores this process may run on, which a cpuset or taskset can make fewer than the machine's."""
    return len(os.sched_getaffinity(0))


_launched = []
_launch_lock = threading.Lock()
# one ngspice process per slot; characterise sets as many slots as cores
_slots = threading.BoundedSemaphore(available_cores())


def set_slots(count):
    global _slots
    _slots = threading.BoundedSemaphore(count)


def processes_launched():
    with _launch_lock:
        return len(_launched)


class ParseError(ValueError):
    pass


@dataclass
class RunResult:
    folder: Path
    log: str
    values: dict = field(default_factory=dict)
    failure: str | None = None
    point_failures: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0
    # CPU seconds of the ngspice run that made the log, also when the log came from the cache
    # (None for an entry stored before they were kept)
    run_cpu_seconds: float | None = None
    cached: bool = False

    @property
    def ok(self):
        return self.failure is None and not self.point_failures


def spiceinit_path():
    return kit_root() / "libs.tech" / "ngspice" / ".spiceinit"


def ngspice_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(kit_root().parent)
    env["OMP_NUM_THREADS"] = "1"
    return env


@lru_cache(maxsize=1)
def ngspice_version():
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    text = done.stdout + done.stderr
    match = re.search(r"ngspice-(\S+)", text)
    if match is None:
        raise RuntimeError(f"cannot read the ngspice version from: {text[:200]!r}")
    return match.group(1)


# value parsing

def parse_number(text):
    try:
        value = float(text)
    except ValueError:
        raise ParseError(f"value {text!r} does not parse") from None
    if not math.isfinite(value):
        raise ParseError(f"value {text!r} is not finite")
    return value


def split_points(log):
    sections = {}
    current = None
    for line in log.splitlines():
        mark = POINT_MARK.match(line)
        if mark:
            current = mark.group(1)
            if current in sections:
                raise ParseError(f"point {current} is marked twice")
            sections[current] = []
            continue
        if current is not None:
            sections[current].append(line)
    return {name: "\n".join(lines) for name, lines in sections.items()}


def log_failure(text):
    for pattern in FAILURE_PATTERNS:
        match = pattern.search(text)
        if match:
            line_start = text.rfind("\n", 0, match.start()) + 1
            line_end = text.find("\n", match.end())
            return text[line_start:line_end if line_end >= 0 else None].strip()
    return None


def parse_point(section, expected):
    failure = log_failure(section)
    if failure:
        raise ParseError(failure)
    found = {}
    for line in section.splitlines():
        match = VALUE_LINE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name = match.group(1)
        if name in found:
            raise ParseError(f"{name} is printed twice")
        found[name] = parse_number(match.group(2))
    missing = [name for name in expected if name not in found]
    if missing:
        raise ParseError(f"missing {', '.join(missing)}")
    return found


def parse_log(log, expected_by_point):
    """Values per point; a point whose section fails or is incomplete gives no number."""
    sections = split_points(log)
    values, failures = {}, {}
    for point, expected in expected_by_point.items():
        if point not in sections:
            failures[point] = "the run never reached this point"
            continue
        try:
            values[point] = parse_point(sections[point], expected)
        except ParseError as error:
            failures[point] = str(error)
    head = log.split("trips point", 1)[0]
    failure = log_failure(head) if sections else log_failure(log)
    return values, failures, failure


# cache key

INCLUDE_LINE = re.compile(r"^\s*\.(?:lib\s+(\S+)\s+\S+|include\s+(\S+)|inc\s+(\S+))", re.IGNORECASE)
OSDI_LINE = re.compile(r"^\s*osdi\s+(\S+)", re.IGNORECASE)
# A file rewritten within one timestamp tick keeps its stat, so a memo entry is trusted only for a
# file whose ctime was at least this far behind the clock when it was read.
SETTLE_NS = 2_000_000_000

_scans = {}
_places = {}


@dataclass(frozen=True)
class Scan:
    signature: tuple
    read_ns: int
    digest: str
    names: tuple


def source_path(root):
    return [root / "libs.tech" / "ngspice" / "models", root / "libs.ref" / "sg13g2_io" / "spice"]


class SearchOrder(NamedTuple):
    pdk_root: str
    pdk: str
    bases: tuple


def search_order():
    kit = kit_root().absolute()
    return SearchOrder(str(kit.parent), kit.name, tuple(str(base) for base in source_path(kit)))


def expand(text, order):
    text = text.strip("'\"")
    text = text.replace("$PDK_ROOT", order.pdk_root).replace("$PDK", order.pdk)
    return os.path.expandvars(text)


def line_names(text, pattern):
    """First group of every line that matches pattern."""
    names = []
    for line in text.splitlines():
        match = pattern.match(line)
        if match:
            names.append(next(group for group in match.groups() if group))
    return tuple(names)


def signature(status):
    return status.st_dev, status.st_ino, status.st_size, status.st_mtime_ns, status.st_ctime_ns


def file_status(path):
    try:
        status = os.stat(path)
    except (FileNotFoundError, NotADirectoryError):
        return None
    return status if stat.S_ISREG(status.st_mode) else None


def locate(candidates):
    """The first of the candidate paths that is a file, resolved, with its stat, or None.

    A remembered answer stands while the earlier candidates are still no files and the found one is
    the same inode, so a file placed ahead of it on the search order or a moved link is noticed.
    """
    known = _places.get(candidates)
    if known is not None:
        index, path, identity = known
        status = file_status(candidates[index])
        if (status is not None and (status.st_dev, status.st_ino) == identity
                and all(file_status(candidate) is None for candidate in candidates[:index])):
            return path, status

    for index, candidate in enumerate(candidates):
        status = file_status(candidate)
        if status is not None:
            path = str(Path(candidate).resolve())
            _places[candidates] = index, path, (status.st_dev, status.st_ino)
            return path, status
    return None


def scan(path, pattern=None, status=None):
    """Digest of a file and its line_names for pattern, read again once its stat changes."""
    path = os.fspath(path)
    if status is None:
        status = os.stat(path)
    before = signature(status)
    known = _scans.get((path, pattern))
    if known is not None and known.signature == before and status.st_ctime_ns < known.read_ns - SETTLE_NS:
        return known

    read_ns = time.time_ns()
    data = Path(path).read_bytes()
    names = line_names(data.decode(errors="replace"), pattern) if pattern is not None else ()
    found = Scan(before, read_ns, hashlib.sha256(data).hexdigest(), names)
    if signature(os.stat(path)) == before:
        _scans[path, pattern] = found
    return found


def file_hash(path):
    return scan(path).digest


def follow(names, folder, order, files, tried):
    """Digests of the files that ngspice reads for names, followed through .lib and .include."""
    for name in names:
        if (name, folder) in tried:
            continue
        tried.add((name, folder))

        candidate = expand(name, order)
        if os.path.isabs(candidate):
            candidates = (candidate,)
        else:
            candidates = tuple(os.path.join(base, candidate) for base in (folder, *order.bases))
        found = locate(candidates)
        if found is None and os.path.isabs(candidate):
            raise FileNotFoundError(f"{candidate} is read by ngspice but missing")
        if found is None:
            raise FileNotFoundError(
                f"{name} is read by ngspice but found neither beside {folder} nor on the sourcepath")
        path, status = found
        if path in files:
            continue
        entry = scan(path, INCLUDE_LINE, status)
        files[path] = entry.digest
        follow(entry.names, os.path.dirname(path), order, files, tried)
    return files


def osdi_files(order):
    init = spiceinit_path()
    entry = scan(init, OSDI_LINE)
    files = {str(init): entry.digest}
    for name in entry.names:
        path = os.path.abspath(expand(name, order))
        found = locate((path,))
        if found is None:
            raise FileNotFoundError(f"{path} is loaded by .spiceinit but missing")
        resolved, status = found
        files[resolved] = scan(resolved, status=status).digest
    return files


def cache_key(deck_text, folder, build_root=None):
    """build_root, where given, is left out of the key, so a copied build folder keeps its cache."""
    order = search_order()
    files = follow(line_names(deck_text, INCLUDE_LINE), str(Path(folder).absolute()), order, {}, set())
    files.update(osdi_files(order))
    digest = hashlib.sha256()
    root = str(Path(build_root).resolve()) if build_root is not None else None

    def relocated(text):
        return text.replace(root, "$BUILD") if root else text

    digest.update(relocated(deck_text).encode())
    for name, path in sorted((relocated(path), path) for path in files):
        digest.update(f"{name}\0{files[path]}\0".encode())
    kit = Path(order.pdk_root, order.pdk).resolve()
    digest.update(f"PDK_ROOT={kit.parent}\0ngspice={ngspice_version()}".encode())
    return digest.hexdigest()


# one process

def process_cpu_seconds(pid):
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (FileNotFoundError, ProcessLookupError):
        return None
    ticks = os.sysconf("SC_CLK_TCK")
    return (int(fields[11]) + int(fields[12])) / ticks


def run_ngspice(deck_path, expected_cpu_s, stall_factor=STALL_FACTOR):
    """Runs one deck in a free slot; returns (log, cpu seconds, stall message or None)."""
    with _slots:
        return _run_ngspice(deck_path, expected_cpu_s, stall_factor)


def _run_ngspice(deck_path, expected_cpu_s, stall_factor):
    folder = deck_path.parent
    shutil.copy(spiceinit_path(), folder / ".spiceinit")
    log_path = folder / "run.log"
    limit = stall_factor * expected_cpu_s
    cpu = 0.0
    stalled = None
    with _launch_lock:
        _launched.append(str(deck_path))
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(
            ["stdbuf", "-oL", "-eL", "ngspice", "-b", deck_path.name],
            cwd=folder, env=ngspice_env(), stdout=log_file, stderr=subprocess.STDOUT,
            start_new_session=True)
        # the process is reaped with wait4, so its CPU time is exact and not the last poll's
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                cpu = usage.ru_utime + usage.ru_stime
                break
            measured = process_cpu_seconds(process.pid)
            if measured is not None:
                cpu = measured
            if cpu > limit:
                stalled = f"stall guard: {cpu:.1f} s of CPU time against a limit of {limit:.1f} s"
                os.killpg(process.pid, 9)
                process.wait()
                break
            time.sleep(POLL_SECONDS)
    log = log_path.read_text(errors="replace")
    if stalled is None and process.returncode != 0:
        stalled = f"ngspice exited with {process.returncode}"
    return log, cpu, stalled


def run_deck(deck_text, folder, expected_cpu_s, expected_by_point=None, cache_dir=None):
    """Runs a deck in its own folder. Without expected_by_point every `name = value` line is kept."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    key = cache_key(deck_text, folder, Path(cache_dir).parent if cache_dir is not None else None)
    deck_path = folder / "deck.sp"
    deck_path.write_text(deck_text)
    cached = Path(cache_dir) / f"{key}.json" if cache_dir is not None else None

    # the log is kept rather than its values, so that a hit is judged as a fresh run would be
    stored = json.loads(cached.read_text()) if cached is not None and cached.is_file() else {}
    # an entry of an older form holds no log and is run again
    hit = "log" in stored
    if hit:
        log, cpu, stopped = stored["log"], 0.0, None
        run_cpu = stored.get("cpu_seconds")
        (folder / "run.log").write_text(log)
    else:
        log, cpu, stopped = run_ngspice(deck_path, expected_cpu_s)
        run_cpu = cpu
    result = RunResult(folder=folder, log=log, cpu_seconds=cpu, cached=hit, run_cpu_seconds=run_cpu)
    if expected_by_point is None:
        result.failure = stopped or log_failure(log)
        if result.failure is None:
            try:
                result.values = parse_free(log)
            except ParseError as error:
                result.failure = str(error)
    else:
        values, failures, failure = parse_log(log, expected_by_point)
        result.values, result.point_failures = values, failures
        result.failure = stopped or failure
        if stopped:
            result.point_failures = {point: stopped for point in expected_by_point if point not in values}

    # a run that ended by itself gives the same log again, failed points and all, so it is kept;
    # one stopped by the stall guard or by a signal depends on the machine and is not
    if stopped is None and cached is not None and not hit:
        cached.parent.mkdir(parents=True, exist_ok=True)
        cached.write_text(json.dumps({"log": log, "folder": str(folder), "cpu_seconds": cpu}))
    return result


def parse_free(log):
    found = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name = match.group(1)
        if name in found:
            raise ParseError(f"{name} is printed twice")
        found[name] = parse_number(match.group(2))
    return found


def run_pool(jobs, workers=None):
    """Runs (callable, args) jobs on a pool of threads, as many as cores unless given."""
    workers = workers or available_cores()
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *args) for function, args in jobs]
        return [future.result() for future in futures]
