import os

RESULTS = []


def case(function):
    try:
        function()
        RESULTS.append((function.__name__, None))
    except Exception as e:  # noqa: BLE001
        RESULTS.append((function.__name__, f"{type(e).__name__}: {e}"))
    return function


def raises(function, *args):
    try:
        function(*args)
    except ValueError:
        return
    raise AssertionError(f"{function.__name__} took a bad input {args}")


def report():
    for name, problem in RESULTS:
        print(f"{name}: {'ok' if problem is None else 'FAILED: ' + problem}")
    failed = sum(problem is not None for _, problem in RESULTS)
    print(f"{len(RESULTS) - failed} passed, {failed} failed", flush=True)
    # os._exit skips the bench library's exit hook, which would print its minutes after the count
    os._exit(1 if failed else 0)
