"""Checks shared by the script tests"""

failures = []


def expect(name, value, target, tolerance):
    ok = value is not None and abs(value - target) <= tolerance
    print("%s %s: %s, expected %s" % ("pass" if ok else "FAIL", name, value, target), flush=True)
    if not ok:
        failures.append(name)


def expect_true(name, condition):
    print("%s %s" % ("pass" if condition else "FAIL", name), flush=True)
    if not condition:
        failures.append(name)
