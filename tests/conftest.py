import shutil
from pathlib import Path

import pytest

from phalatch import kit as kits


@pytest.fixture(scope="session")
def kit():
    return kits.load()


@pytest.fixture
def kit_copy(kit, tmp_path):
    pdk_root = tmp_path / "pdk"
    shutil.copytree(kit.klayout_path, pdk_root / kit.name / "libs.tech" / "klayout")
    return pdk_root


# Listed misses: a failing case stays in, named by a phalatch:miss row of signoff/pending whose
# reason starts with the test's node id. The ordinary run leaves those out; --listed-misses runs
# only them and fails when one of them passes, since its row must then go.

PENDING = Path(__file__).resolve().parents[1] / "signoff" / "pending"


def listed_misses(path=PENDING):
    misses = []
    for row in path.read_text().splitlines():
        fields = row.split()
        if len(fields) > 1 and fields[0].startswith("phalatch:miss:") and "::" in fields[1]:
            misses.append(fields[1].rstrip(":"))
    return misses


def pytest_addoption(parser):
    parser.addoption("--listed-misses", action="store_true", help="run only the tests that signoff/pending lists as misses")


def pytest_collection_modifyitems(config, items):
    misses = set(listed_misses())
    only = config.getoption("--listed-misses")
    found = {item.nodeid for item in items}
    if only and misses - found:
        raise pytest.UsageError(f"signoff/pending lists misses that are no tests: {', '.join(sorted(misses - found))}")
    kept = [item for item in items if (item.nodeid in misses) == only]
    left = [item for item in items if (item.nodeid in misses) != only]
    if left:
        config.hook.pytest_deselected(items=left)
    items[:] = kept


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if not config.getoption("--listed-misses"):
        misses = listed_misses()
        if misses:
            terminalreporter.write_line(f"listed misses left out of this run (signoff/pending): {', '.join(misses)}")
        return
    passed = [report.nodeid for report in terminalreporter.stats.get("passed", [])]
    failed = [report.nodeid for report in terminalreporter.stats.get("failed", []) + terminalreporter.stats.get("error", [])]
    for nodeid in failed:
        terminalreporter.write_line(f"listed miss still fails: {nodeid}")
    for nodeid in passed:
        terminalreporter.write_line(f"listed miss now passes, so its row must go from signoff/pending: {nodeid}")


def pytest_sessionfinish(session, exitstatus):
    if not session.config.getoption("--listed-misses"):
        return
    reporter = session.config.pluginmanager.get_plugin("terminalreporter")
    passed = reporter.stats.get("passed", []) if reporter else []
    session.exitstatus = 1 if passed else 0
