# Sourced by the test scripts: sets $work to the sign-off run folder, or to a
# temporary folder that is removed on exit.
if [ -n "${SIGNOFF_DIR:-}" ]; then
    work="$SIGNOFF_DIR"
    mkdir -p "$work"
else
    work="$(mktemp -d)"
    trap 'rm -rf "$work"' EXIT
fi
