# cpu_minutes FORMAT: prints FORMAT with the CPU minutes of the calling shell's finished children in
# place of %s; call it directly, because in a pipe or a command substitution `times` would time a subshell
cpu_minutes() {
    cpu_times=$(mktemp)
    times > "$cpu_times"
    awk -v format="$1\n" 'NR == 2 {
        total = 0
        for (k = 1; k <= 2; k++) {
            split($k, part, "m")
            total += part[1] * 60 + part[2]
        }
        printf format, sprintf("%.1f", total / 60)
    }' "$cpu_times"
    rm -f "$cpu_times"
}
