# Sourced by the shell scripts: flow/tools.env's defaults for what the environment leaves
# unset or empty, exported; PDK as flow/kit.py treats it (unset or the machine's default ->
# the kit; any other value is kept, so that the Python entry points refuse it in one line).
_yb_env="$(dirname "${BASH_SOURCE[0]}")/tools.env"
_yb_default() { sed -n "s/^$1=//p" "$_yb_env"; }
for _yb_k in PYTHON_EXE FLOW_HOME PDK_ROOT; do
  [ -n "${!_yb_k:-}" ] || export "$_yb_k=$(_yb_default "$_yb_k")"
done
if [ -z "${PDK:-}" ] || [ "$PDK" = "$(_yb_default PDK_MACHINE_DEFAULT)" ]; then
  export PDK="$(_yb_default PDK)"
fi
unset _yb_env _yb_k
unset -f _yb_default
