# Summary of make crossings

/^== exit / { runs++; if ($3 != 0) failed[++nfailed] = run; next }
/^== time / { seconds = $3; next }
/^== / { run = substr($0, 4); next }
/^row / {
  rows++
  if ($0 ~ /^row [^,]*, met: /) met++
  else missed[++nmissed] = $0
}

END {
  if (runs == 0) { print "error: no crossing run in the log" > "/dev/stderr"; exit 1 }
  printf "crossings: %d runs in %s s, %d failed; %d rows, %d met, %d missed\n", runs, seconds == "" ? "?" : seconds, nfailed, rows, met, nmissed
  for (i = 1; i <= nfailed; i++) print "failed run: " failed[i]
  for (i = 1; i <= nmissed; i++) print "miss: " missed[i]
  if (nfailed || nmissed || rows == 0) exit 1
}
