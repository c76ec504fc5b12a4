#!/bin/sh
# stand-in for ngspice in the run tests, steered by YOWL_FAKE_VERSION and YOWL_FAKE_END
if [ "$1" = "-v" ]; then
    printf '%s\n' "$YOWL_FAKE_VERSION"
    exit 0
fi

# a log that reads whole, so only the way the process ends can fail the run
printf 'p0_half = 1.693e-09\n'
printf 'p0_tend = 4.000000e-09\n'
printf 'yowl_done p0\n'
case "$YOWL_FAKE_END" in
    status*)
        exit "${YOWL_FAKE_END#status}"
        ;;
    *)
        ulimit -c 0
        kill -s "$YOWL_FAKE_END" $$
        ;;
esac
