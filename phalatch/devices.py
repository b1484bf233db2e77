"""Device cells from the kit's SG13_dev PCells, evaluated once and cached."""

from __future__ import annotations

import contextlib
import fcntl
import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from phalatch import kit as kits
from phalatch.errors import ToolError

LIBRARY = "SG13_dev"
NAME_ORDER = ("w", "l", "ng")
META_KEY = "phalatch.device"

SCRIPT = """\
import json
import pya

jobs = json.loads(%r)
options = pya.SaveLayoutOptions()
options.format = "GDS2"
options.gds2_write_timestamps = False

for job in jobs:
    layout = pya.Layout()
    layout.technology_name = %r
    try:
        variant = layout.create_cell(job["pcell"], %r, job["params"])
    except Exception as error:
        print("phalatch: %%s %%s raised %%s" %% (job["pcell"], job["params"], error))
        continue
    if variant is None:
        print("phalatch: %%s gave no cell for %%s" %% (job["pcell"], job["params"]))
        continue

    # A library proxy is not written to GDS, so keep a flat static copy only
    index = layout.convert_cell_to_static(variant.cell_index())
    layout.prune_cell(variant.cell_index(), -1)
    cell = layout.cell(index)
    cell.flatten(True)
    cell.name = job["cell"]
    layout.write(job["file"], options)
    print("phalatch: wrote %%s" %% job["file"])
"""


class DeviceError(ToolError):
    tool = "KLayout"


@dataclass(frozen=True)
class Request:
    pcell: str
    params: tuple[tuple[str, str], ...]

    @classmethod
    def make(cls, pcell: str, **params) -> "Request":
        values = []
        for key, value in params.items():
            if isinstance(value, int) and not isinstance(value, bool):
                value = str(value)
            if not isinstance(value, str):
                raise TypeError(
                    f"PCell parameter {key} must be a string such as '2u', got {value!r}"
                )
            values.append((key, value))
        return cls(pcell, tuple(sorted(values)))

    @property
    def text(self) -> str:
        return json.dumps([self.pcell, [list(item) for item in self.params]])

    @property
    def cell_name(self) -> str:
        order = {key: index for index, key in enumerate(NAME_ORDER)}
        ordered = sorted(self.params, key=lambda item: (order.get(item[0], len(order)), item[0]))
        parts = [self.pcell] + [key + value for key, value in ordered]
        return "_".join(readable(part) for part in parts)


def readable(text: str) -> str:
    text = text.replace(".", "p").replace("-", "m")
    return re.sub(r"[^A-Za-z0-9]", "_", text)


@functools.lru_cache(maxsize=None)
def klayout_version(executable: str, size: int, mtime_ns: int) -> str:
    try:
        result = subprocess.run(
            [executable, "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, timeout=60,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DeviceError(f"cannot run {executable} -v: {error}") from None
    version = result.stdout.strip()
    if result.returncode != 0 or not version:
        raise DeviceError(f"{executable} -v failed", result.stdout)
    return version


def tree_digest(folder: Path) -> str:
    digest = hashlib.sha256()

    # Skip bytecode caches: any Python that imports the kit may write them
    files = sorted(
        path for path in folder.rglob("*")
        if path.is_file() and "__pycache__" not in path.parts and path.suffix != ".pyc"
    )
    for path in files:
        name = path.relative_to(folder).as_posix().encode()
        content = path.read_bytes()
        digest.update(len(name).to_bytes(8, "big") + name)
        digest.update(len(content).to_bytes(8, "big") + content)
    return digest.hexdigest()


def read_device(path: Path, cached: bool = False) -> db.Layout:
    advice = f"; delete {path} to rebuild it" if cached else ""
    if not path.is_file():
        raise DeviceError(f"device file {path} is missing{advice}")
    if path.stat().st_size == 0:
        raise DeviceError(f"device file {path} is empty{advice}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DeviceError(f"cannot read device file {path}: {error}{advice}") from None

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise DeviceError(f"device file {path} needs one top cell, has {names}{advice}")
    top = tops[0]
    if all(layout.begin_shapes(top, index).at_end() for index in layout.layer_indexes()):
        raise DeviceError(f"device cell {top.name} in {path} has no shapes{advice}")
    return layout


class Cache:
    def __init__(self, kit: kits.Kit, folder: str | os.PathLike = "build/devices",
                 timeout_s: float = 300.0):
        self.kit = kit
        self.folder = Path(folder).resolve()
        self.timeout_s = timeout_s

        executable = shutil.which("klayout", path=kit.env().get("PATH"))
        if executable is None:
            raise DeviceError("klayout is not on PATH")
        self.executable = executable
        status = os.stat(os.path.realpath(executable))
        self.klayout_version = klayout_version(executable, status.st_size, status.st_mtime_ns)

        digest = hashlib.sha256()
        digest.update(kit.layer_map.read_bytes())
        # the PCell library imports its helpers from the folders beside it
        digest.update(tree_digest(kit.klayout_path / "python").encode())
        self.kit_digest = digest.hexdigest()

    def key(self, request: Request) -> str:
        digest = hashlib.sha256()
        for part in (request.text, self.klayout_version, self.kit_digest):
            data = part.encode()
            digest.update(len(data).to_bytes(8, "big") + data)
        return digest.hexdigest()

    def path(self, request: Request) -> Path:
        return self.folder / f"{request.cell_name}-{self.key(request)[:20]}.gds"

    def evaluate(self, requests) -> dict[Request, Path]:
        requests = list(dict.fromkeys(requests))
        paths = {request: self.path(request) for request in requests}
        missing = [request for request in requests if not paths[request].exists()]
        for request in requests:
            if request not in missing:
                read_device(paths[request], cached=True)
        if missing:
            self._run(missing, paths)
        return paths

    def _run(self, requests: list[Request], paths: dict[Request, Path]) -> None:
        self.folder.mkdir(parents=True, exist_ok=True)

        # Work beside the cache so that os.replace never crosses a file system
        work = Path(tempfile.mkdtemp(prefix=".evaluate-", dir=self.folder))
        try:
            files = {request: work / paths[request].name for request in requests}
            jobs = [
                {"pcell": request.pcell, "params": dict(request.params),
                 "cell": request.cell_name, "file": str(files[request])}
                for request in requests
            ]
            script = work / "evaluate.py"
            script.write_text(SCRIPT % (json.dumps(jobs), kits.TECHNOLOGY, LIBRARY))

            # The kit's PCell library preprocesses its modules into fixed file
            # names in the temporary folder, so concurrent runs need their own
            env = self.kit.env()
            env["TMPDIR"] = str(work)

            summary = f"{len(requests)} device(s) starting with {requests[0].cell_name}"
            try:
                result = subprocess.run(
                    [self.executable, "-zz", "-r", str(script)],
                    cwd=work, env=env, stdout=subprocess.PIPE,
                    stderr=subprocess.STDOUT, text=True, timeout=self.timeout_s,
                )
            except subprocess.TimeoutExpired as error:
                log = error.stdout or ""
                if isinstance(log, bytes):
                    log = log.decode(errors="replace")
                raise DeviceError(
                    f"KLayout timed out after {self.timeout_s:g} s on {summary}", log
                ) from None
            if result.returncode != 0:
                raise DeviceError(
                    f"KLayout exited with status {result.returncode} on {summary}",
                    result.stdout,
                )

            finished, failures = [], []
            for request in requests:
                label = f"{request.pcell} {dict(request.params)}"
                if not files[request].exists():
                    failures.append(f"{label}: no file written")
                    continue
                try:
                    read_device(files[request])
                    finished.append(request)
                except DeviceError as error:
                    failures.append(f"{label}: {error.message}")

            with self._lock():
                for request in finished:
                    if not paths[request].exists():
                        os.replace(files[request], paths[request])

            if failures:
                raise DeviceError(
                    "KLayout gave no usable device cell for " + "; ".join(failures),
                    result.stdout,
                )
        finally:
            shutil.rmtree(work, ignore_errors=True)

    @contextlib.contextmanager
    def _lock(self):
        with open(self.folder / ".lock", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    def load(self, layout: db.Layout, request: Request) -> db.Cell:
        key = self.key(request)
        name = None
        for candidate in (request.cell_name, f"{request.cell_name}_{key[:8]}"):
            existing = layout.cell(candidate)
            if existing is None:
                name = candidate
                break
            if existing.meta_info_value(META_KEY) == key:
                return existing
        if name is None:
            raise DeviceError(f"cell names for {request.cell_name} are taken in this layout")

        path = self.evaluate([request])[request]
        source = read_device(path, cached=True)
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        cell.add_meta_info(db.LayoutMetaInfo(META_KEY, key, None, False))
        return cell


def default_cache() -> Cache:
    return Cache(kits.load(), Path.cwd() / "build" / "devices")
