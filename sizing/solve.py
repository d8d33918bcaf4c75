"""Solve a geometric program written in JSON and write the answer as JSON.

    build/venv/bin/python sizing/solve.py PROBLEM.json RESULT.json

PROBLEM.json:
    {"name": "...",
     "variables": {"W_M1": {"unit": "um", "about": "..."}, ...},
     "objective": {"sense": "minimize", "posynomial": POSY},
     "constraints": [{"name": "...", "kind": "le", "lhs": POSY, "rhs": MONO,
                      "about": "..."},
                     {"name": "...", "kind": "eq", "lhs": MONO, "rhs": MONO},
                     ...]}
POSY is a list of terms {"c": c, "e": {"VAR": exponent, ...}}, meaning the
sum of c * prod(VAR ** exponent); c > 0, an empty "e" is a constant. MONO is
a POSY of exactly one term. Every variable is positive. The sense is
"minimize" of a posynomial or "maximize" of a monomial.

One key is optional at the top level:
    "first_iteration_limit": N
caps Clarabel's first attempt at N iterations, N a JSON integer from 1 to
ITERATION_LIMIT (Clarabel's own limit, which holds without the key), so
that the first attempt stops short and a retry runs. Tests use it to make
a retry run on every host; a program of the sizing never carries it.

The program is solved by CVXPY's disciplined geometric programming with the
Clarabel solver, on one thread. An attempt that ends optimal, infeasible or
unbounded is final; any other end (inaccurate, stopped at its iteration
limit, a solver failure) is followed by the next of the retries, at most
len(RETRY_STEPS), each at RETRY_TOL. Exit status:
    0  a definite answer: "optimal" (with every value) or "infeasible"
       (with no value at all) was written to RESULT.json;
    1  the solver gave no definite answer (unbounded, none after the
       retries, an exception, a point that breaks a constraint by more
       than 1e-4);
    2  the input is missing or malformed.
On status 1 or 2 no RESULT.json is left behind: one that existed before
is removed, so that a stale answer cannot pass for a new one. The result
is written to a temporary file in the same folder and renamed at the end.
"""

import json
import math
import os
import re
import sys
import tempfile
import time
import warnings

# One thread, set before numpy loads: its BLAS would start a thread a core,
# which on programs this small burn CPU and save no time.
for _threads in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_threads] = "1"

# A "le" constraint binds when lhs/rhs >= 1 - BIND_TOL.
BIND_TOL = 1e-3
# Gap and feasibility tolerance of the retries
RETRY_TOL = 1e-6
# The retries, in order: each a new solver whose steps go at most this
# fraction of the way to the cone's edge. On programs of the sizing with
# their constraints and terms shuffled, Clarabel's own 0.99 stalled where
# 0.9 ended and the other way round, but never both (704 solves, 175 of
# them retried).
RETRY_STEPS = (0.9, 0.99)
# The returned point must satisfy every constraint within this relative
# tolerance: le: lhs/rhs <= 1 + CHECK_TOL; eq: |lhs/rhs - 1| <= CHECK_TOL.
CHECK_TOL = 1e-4
# Clarabel's iteration limit; "first_iteration_limit" may only lower it.
ITERATION_LIMIT = 200

NAME_RE = re.compile(r"^[A-Za-z_][A-Za-z0-9_.]*$")


class InputError(Exception):
    """The problem file is missing or malformed (exit status 2)."""


class SolveError(Exception):
    """The solver gave no definite, trustworthy answer (exit status 1)."""


def _no_duplicate_keys(pairs):
    out = {}
    for k, v in pairs:
        if k in out:
            raise InputError(f"duplicate key {k!r} in a JSON object")
        out[k] = v
    return out


def _no_constant(name):
    raise InputError(f"{name} is not a number JSON allows")


def load_json(path):
    try:
        with open(path, "r", encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise InputError(f"cannot read the problem: {e.strerror}")
    except UnicodeDecodeError as e:
        raise InputError(f"the problem is not UTF-8 text: {e}")
    try:
        return json.loads(text, object_pairs_hook=_no_duplicate_keys,
                          parse_constant=_no_constant)
    except json.JSONDecodeError as e:
        raise InputError(f"the problem is not valid JSON: {e}")


def _keys(obj, where, required, optional=()):
    if not isinstance(obj, dict):
        raise InputError(f"{where}: expected an object, got {type(obj).__name__}")
    unknown = sorted(set(obj) - set(required) - set(optional))
    if unknown:
        raise InputError(f"{where}: unknown key(s) {', '.join(map(repr, unknown))}")
    missing = [k for k in required if k not in obj]
    if missing:
        raise InputError(f"{where}: missing key(s) {', '.join(map(repr, missing))}")


def _number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _string(obj, key, where):
    v = obj[key]
    if not isinstance(v, str) or not v.strip():
        raise InputError(f"{where}: {key!r} must be a non-empty string")
    return v


def parse_posy(p, where, declared, used):
    """Check a POSY; returns a list of (c, {var: exponent})."""
    if not isinstance(p, list) or not p:
        raise InputError(f"{where}: expected a non-empty list of terms")
    terms = []
    for i, t in enumerate(p):
        tw = f"{where} term {i}"
        _keys(t, tw, ("c", "e"))
        c = t["c"]
        if not _number(c) or not math.isfinite(c) or c <= 0:
            raise InputError(f"{tw}: c must be a positive finite number, got {c!r}")
        e = t["e"]
        if not isinstance(e, dict):
            raise InputError(f"{tw}: e must be an object of exponents")
        for var, x in e.items():
            if var not in declared:
                raise InputError(f"{tw}: variable {var!r} is not declared")
            if not _number(x) or not math.isfinite(x):
                raise InputError(f"{tw}: exponent of {var} must be a finite number, got {x!r}")
            if x == 0:
                raise InputError(f"{tw}: exponent of {var} is 0; leave the variable out")
            used.add(var)
        terms.append((float(c), {k: float(x) for k, x in e.items()}))
    return terms


def parse_problem(doc):
    _keys(doc, "problem", ("name", "variables", "objective", "constraints"),
          ("first_iteration_limit",))
    name = _string(doc, "name", "problem")
    first_limit = None
    if "first_iteration_limit" in doc:
        first_limit = doc["first_iteration_limit"]
        if (not isinstance(first_limit, int) or isinstance(first_limit, bool)
                or not 1 <= first_limit <= ITERATION_LIMIT):
            raise InputError(f"first_iteration_limit must be a whole number from 1 to "
                             f"{ITERATION_LIMIT}, got {first_limit!r}")
    variables = doc["variables"]
    if not isinstance(variables, dict) or not variables:
        raise InputError("variables: expected a non-empty object")
    for v, meta in variables.items():
        if not NAME_RE.match(v):
            raise InputError(f"variables: {v!r} is not a valid name")
        _keys(meta, f"variable {v}", ("unit",), ("about",))
        if not isinstance(meta["unit"], str):
            raise InputError(f"variable {v}: 'unit' must be a string")
        if "about" in meta and not isinstance(meta["about"], str):
            raise InputError(f"variable {v}: 'about' must be a string")
    declared = set(variables)
    used = set()

    obj = doc["objective"]
    _keys(obj, "objective", ("sense", "posynomial"))
    sense = obj["sense"]
    if sense not in ("minimize", "maximize"):
        raise InputError(f"objective: unknown sense {sense!r} (minimize or maximize)")
    objective = parse_posy(obj["posynomial"], "objective", declared, used)
    if sense == "maximize" and len(objective) != 1:
        raise InputError(f"objective: only a monomial can be maximized, "
                         f"this has {len(objective)} terms")

    cons = doc["constraints"]
    if not isinstance(cons, list) or not cons:
        raise InputError("constraints: expected a non-empty list")
    constraints = []
    names = set()
    for i, c in enumerate(cons):
        _keys(c, f"constraint {i}", ("name", "kind", "lhs", "rhs"), ("about",))
        cname = _string(c, "name", f"constraint {i}")
        if cname in names:
            raise InputError(f"constraint {i}: duplicate name {cname!r}")
        names.add(cname)
        where = f"constraint {cname}"
        if "about" in c and not isinstance(c["about"], str):
            raise InputError(f"{where}: 'about' must be a string")
        kind = c["kind"]
        if kind not in ("le", "eq"):
            raise InputError(f"{where}: unknown kind {kind!r} (le or eq)")
        lhs = parse_posy(c["lhs"], f"{where} lhs", declared, used)
        rhs = parse_posy(c["rhs"], f"{where} rhs", declared, used)
        if len(rhs) != 1:
            raise InputError(f"{where}: rhs must be a monomial, it has {len(rhs)} terms")
        if kind == "eq" and len(lhs) != 1:
            raise InputError(f"{where}: an eq needs monomials on both sides, "
                             f"lhs has {len(lhs)} terms")
        constraints.append({"name": cname, "kind": kind, "lhs": lhs, "rhs": rhs})

    unused = sorted(declared - used)
    if unused:
        raise InputError(f"variables declared but never used: {', '.join(unused)}")
    return {"name": name, "variables": list(variables), "sense": sense,
            "objective": objective, "constraints": constraints,
            "first_limit": first_limit}


def evaluate(terms, values):
    return math.fsum(c * math.prod(values[v] ** x for v, x in e.items())
                     for c, e in terms)


def solve(prob):
    try:
        import cvxpy as cp
    except ImportError as e:
        raise SolveError(f"cannot import cvxpy: {e}")
    xs = {v: cp.Variable(pos=True, name=v) for v in prob["variables"]}

    def expr(terms):
        total = None
        for c, e in terms:
            t = cp.Constant(c)
            for v, x in e.items():
                t = t * (xs[v] if x == 1 else xs[v] ** x)
            total = t if total is None else total + t
        return total

    obj = expr(prob["objective"])
    objective = cp.Minimize(obj) if prob["sense"] == "minimize" else cp.Maximize(obj)
    cons = []
    for c in prob["constraints"]:
        lhs, rhs = expr(c["lhs"]), expr(c["rhs"])
        cons.append(lhs <= rhs if c["kind"] == "le" else lhs == rhs)
    problem = cp.Problem(objective, cons)
    if not problem.is_dgp():
        raise SolveError("the problem is not a disciplined geometric program")

    # Clarabel can stall short of its default 1e-8 gap, or give up on an
    # infeasible program, in some orders of a program and not in others, so
    # on one host and not on another. Each retry gets a new solver: cvxpy
    # would hand it the last attempt's, settings and all. Its point is
    # still checked at CHECK_TOL below.
    first = {} if prob["first_limit"] is None else {"max_iter": prob["first_limit"]}
    attempts = [first] + [dict(warm_start=False, tol_gap_abs=RETRY_TOL, tol_gap_rel=RETRY_TOL,
                               tol_feas=RETRY_TOL, max_iter=ITERATION_LIMIT,
                               max_step_fraction=step) for step in RETRY_STEPS]
    t0 = time.perf_counter()
    try:
        # cvxpy warns of an inaccurate answer; the status says it, below
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            for n, options in enumerate(attempts):
                try:
                    problem.solve(gp=True, solver=cp.CLARABEL, **options)
                    status = problem.status
                except cp.SolverError as e:
                    status = f"failed ({e})"
                if status in (cp.OPTIMAL, cp.INFEASIBLE, cp.UNBOUNDED):
                    break
    except Exception as e:  # any other failure is no answer
        raise SolveError(f"the solver failed: {type(e).__name__}: {e}")
    seconds = time.perf_counter() - t0
    retried = n > 0
    head = {"name": prob["name"], "solver": "CLARABEL",
            "cvxpy": cp.__version__, "solve_seconds": seconds, "retried": retried}

    if status == cp.INFEASIBLE:
        return dict(status="infeasible", **head)
    if status != cp.OPTIMAL:
        raise SolveError(f"no definite answer: the solver status is {status!r}")

    values = {}
    for v, x in xs.items():
        val = None if x.value is None else float(x.value)
        if val is None or not math.isfinite(val) or val <= 0:
            raise SolveError(f"status optimal but variable {v} has value {val!r}")
        values[v] = val
    try:
        objective_value = evaluate(prob["objective"], values)
        report = {}
        for c in prob["constraints"]:
            lhs = evaluate(c["lhs"], values)
            rhs = evaluate(c["rhs"], values)
            ratio = lhs / rhs
            for what, x in (("lhs", lhs), ("rhs", rhs), ("lhs/rhs", ratio)):
                if not math.isfinite(x) or x <= 0:
                    raise SolveError(f"constraint {c['name']}: {what} is {x!r} at the returned point")
            if c["kind"] == "le":
                ok = ratio <= 1 + CHECK_TOL
                binds = ratio >= 1 - BIND_TOL
            else:
                ok = abs(ratio - 1) <= CHECK_TOL
                binds = True
            if not ok:
                raise SolveError(f"constraint {c['name']} ({c['kind']}) does not hold at the "
                                 f"returned point: lhs/rhs = {ratio:.9g}")
            report[c["name"]] = {"lhs": lhs, "rhs": rhs, "ratio": ratio, "binds": binds}
    except (OverflowError, ZeroDivisionError) as e:
        raise SolveError(f"the returned point cannot be evaluated: {e}")
    if not math.isfinite(objective_value) or objective_value <= 0:
        raise SolveError(f"status optimal but the objective is {objective_value!r}")
    return {"status": "optimal", "name": prob["name"], "objective": objective_value,
            "variables": values, "constraints": report, "solver": "CLARABEL",
            "cvxpy": head["cvxpy"], "solve_seconds": seconds, "retried": retried}


def write_result(path, result):
    folder = os.path.dirname(os.path.abspath(path))
    fd, tmp = tempfile.mkstemp(prefix=".solve-", suffix=".json", dir=folder)
    try:
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            json.dump(result, f, indent=2, allow_nan=False)
            f.write("\n")
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def main(argv):
    if len(argv) != 3:
        print("usage: solve.py PROBLEM.json RESULT.json", file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    try:
        if os.path.exists(dst):
            os.unlink(dst)
        prob = parse_problem(load_json(src))
        result = solve(prob)
        write_result(dst, result)
    except InputError as e:
        print(f"solve.py: {src}: {e}", file=sys.stderr)
        return 2
    except (SolveError, OSError) as e:
        print(f"solve.py: {src}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
