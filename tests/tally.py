"""Pass and fail counts, and the loading and failure checks, shared by the Python test programs."""

import contextlib
import importlib.util
import io
import warnings

counts = {"passed": 0, "failed": 0}


def check(condition, name):
    if condition:
        counts["passed"] += 1
        return
    counts["failed"] += 1
    print(f"failed: {name}")


def check_near(measured, expected, tolerance, name):
    check(abs(measured - expected) <= tolerance, f"{name} ({measured:.9g} against {expected:.9g})")


def summary():
    print(f"{counts['passed']} passed, {counts['failed']} failed")
    return 1 if counts["failed"] else 0


def load(name, path):
    specification = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def check_fails(action, name):
    # a bench fails by exiting non-zero with a message, or by raising on a file it cannot read
    message = io.StringIO()
    try:
        with contextlib.redirect_stderr(message), warnings.catch_warnings():
            warnings.simplefilter("ignore")
            result = action()
    except SystemExit as error:
        check(error.code not in (0, None) and message.getvalue().strip(), f"{name}: exit {error.code} with a message")
        return
    except (ValueError, OSError):
        check(True, name)
        return
    check(False, f"{name} (no error, gave {result!r:.60})")


def guarded(name, body):
    try:
        with contextlib.redirect_stderr(io.StringIO()):
            body()
    except (Exception, SystemExit) as error:
        check(False, f"{name} stopped on {type(error).__name__} '{error}'")
