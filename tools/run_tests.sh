#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run_tests.sh : unit test modules side by side
# ---------------------------------------------------------------------------
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tests
pids=()
names=()
for file in tests/test_*.py; do
    module=$(basename "$file" .py)
    python3 -m unittest -v "tests.$module" > "build/tests/$module.log" 2>&1 &
    pids+=($!)
    names+=("$module")
done

# every module's verdict, then the logs of those that failed
status=0
failed=()
for index in "${!pids[@]}"; do
    name=${names[$index]}
    if wait "${pids[$index]}"; then
        verdict=ok
    else
        verdict=FAILED
        status=1
        failed+=("$name")
    fi
    echo "$name: $(grep -E '^Ran [0-9]+ tests' "build/tests/$name.log" || echo 'no test count') ($verdict)"
done
for name in "${failed[@]}"; do
    echo "---- build/tests/$name.log"
    tail -n 40 "build/tests/$name.log"
done
exit $status
