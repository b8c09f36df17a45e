#pragma once

#include "card/cards.h"
#include "spice/cache.h"

#include <functional>
#include <string>

namespace uvt {

// raised when the layout of a fit entry changes beyond its fields
constexpr int fit_cache_format = 1;

// SHA-256 of the card sources, taken when the tool is built
extern const char card_source_hash[];

// The key of one card fit: the fit format, the card-source hash, the ngspice
// version, the card circuit text of the start card, the card command scripts,
// the Liberty supply and every field of the job but its folder and progress call.
std::string fit_key(const CardJob& job, double liberty_supply, const std::string& version);

// Fit entries share the folder of the sweep entries. The payload is the
// line "sources HASH" and the fields of the result. An entry of another
// card-source hash is checked line by line only, because its fields may
// differ from those of this build.
const EntryKind& fit_entry_kind();

// one field a line, as "NAME VALUE", in the order of card_result_fields
std::string card_result_text(const CardResult& result);

// EntryDamage on a missing, repeated, unknown or garbled field
CardResult parse_card_result(const std::string& text);

// The stored result when the cache holds the key, else the fit, which is
// then stored. Without a cache, the fit alone.
CardResult cached_fit(const Cache* cache, const std::string& key, const std::function<CardResult()>& fit,
                      bool& from_cache);

}
