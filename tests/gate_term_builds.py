import json
import runpy
import traceback

# Called as: klayout -zz -r tests/gate_term_builds.py -rd cases=FILE -rd results=FILE
# Each case draws layout/gate_term.py in this one KLayout process, so the kit's PCell library
# loads once for all of them.
listing, target = globals()["cases"], globals()["results"]
cases = json.loads(open(listing).read())
results = {}
for name, case in cases.items():
    try:
        runpy.run_path("layout/gate_term.py", init_globals={"sizing": case["sizing"], "output": case["output"]})
        results[name] = {"built": True, "message": ""}
    except Exception as error:  # every failure of a case is its result
        results[name] = {"built": False, "message": f"{type(error).__name__}: {error}",
                         "trace": traceback.format_exc()}
open(target, "w").write(json.dumps(results, indent=1))
