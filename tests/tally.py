"""Pass and fail counts shared by the Python test programs."""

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
