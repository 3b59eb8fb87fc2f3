# keeps the level subcircuits of a hierarchical xschem netlist: drops the leaves named in -v leaves and .end
BEGIN {
    count = split(tolower(leaves), names, " ")
    for (i = 1; i <= count; i++) leaf[names[i]] = 1
}
tolower($1) == ".subckt" && (tolower($2) in leaf) { skip = 1 }
tolower($1) == ".end" { next }
!skip { print }
tolower($1) == ".ends" && skip { skip = 0 }
