# Grader machinery (issue 9): the sandbox that runs student code (cpelab/sandbox.py) needs
# bubblewrap (Debian package `bubblewrap`) and setpriv (util-linux); installed here, as root.
#   make sandbox-setup    install bubblewrap if it is missing, then check the sandbox starts
.PHONY: sandbox-setup
sandbox-setup:
	@command -v bwrap >/dev/null 2>&1 || { [ "$$(id -u)" = 0 ] && apt-get install -y -q bubblewrap >/dev/null; } \
	  || { echo "error: bubblewrap (bwrap) is missing and could not be installed: run 'apt-get install -y bubblewrap' as root"; exit 1; }
	@command -v setpriv >/dev/null 2>&1 || { echo "error: setpriv (util-linux) is missing: apt-get install -y util-linux"; exit 1; }
	@timeout 30 bwrap --unshare-all --die-with-parent --ro-bind / / --dev /dev --proc /proc --tmpfs /tmp true \
	  || { echo "error: bwrap is installed but cannot create a sandbox here (namespaces unavailable?)"; exit 1; }

test lab lab01 lab03 lab05: sandbox-setup
