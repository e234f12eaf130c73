# The shell scripts' counterpart of signoff/tool.py (sourced by retarget/emit.sh and
# signoff/extract.sh):  run_tool LIMIT_S TOOL ARG...
# Runs TOOL, failing and naming it when it is missing from PATH or gives no answer within
# LIMIT_S seconds (IR_TOOL_LIMIT_S, when set, replaces the limit); `timeout` ends the tool's
# whole process group. Returns the tool's exit status (124 or 137 after the limit).
run_tool() {
    local limit=${IR_TOOL_LIMIT_S:-$1}; shift
    local tool=$1
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "$tool: not found on PATH" >&2
        return 127
    fi
    timeout -k 5 "$limit" "$@"
    local rc=$?
    if [ $rc -eq 124 ] || [ $rc -eq 137 ]; then
        echo "$tool: no answer within the gate's limit of $limit s" >&2
    fi
    return $rc
}
