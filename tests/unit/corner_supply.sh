#!/bin/sh
# Every bench deck takes vdd and vddq from the corner's header, which signoff
# puts before the deck. A .param of either in a deck comes after the header and
# so overrides the corner's supply (ngspice keeps the last definition).
root=$1
decks=$(find "$root/benches" -name '*.sp' | sort)
if [ -z "$decks" ]; then
    echo "no bench decks found under $root/benches"
    exit 1
fi
if grep -nE '^\.param\b.*\b(vdd|vddq)[[:space:]]*=' $decks; then
    echo "these decks set the supply themselves, over the corner's"
    exit 1
fi
echo "$(echo "$decks" | wc -l) decks leave vdd and vddq to the corner"
