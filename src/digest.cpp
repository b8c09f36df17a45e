#include "digest.h"
#include "error.h"

#include <openssl/evp.h>

#include <algorithm>
#include <cerrno>
#include <cstdio>
#include <cstring>
#include <memory>
#include <stdexcept>

namespace fs = std::filesystem;

namespace uvt {

namespace {

constexpr std::size_t block_size = 1 << 16;

using Digest = std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)>;

Digest start_digest()
{
    Digest context(EVP_MD_CTX_new(), &EVP_MD_CTX_free);
    if (!context || EVP_DigestInit_ex(context.get(), EVP_sha256(), nullptr) != 1)
        throw std::runtime_error("OpenSSL cannot start a SHA-256 digest");
    return context;
}

void update_digest(void* context, const void* data, std::size_t size)
{
    if (EVP_DigestUpdate(static_cast<EVP_MD_CTX*>(context), data, size) != 1)
        throw std::runtime_error("OpenSSL cannot update a SHA-256 digest");
}

std::string finish_digest(void* context)
{
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (EVP_DigestFinal_ex(static_cast<EVP_MD_CTX*>(context), digest, &size) != 1)
        throw std::runtime_error("OpenSSL cannot finish a SHA-256 digest");
    const char digits[] = "0123456789abcdef";
    std::string hex;
    for (unsigned int k = 0; k < size; ++k) {
        hex += digits[digest[k] >> 4];
        hex += digits[digest[k] & 0xf];
    }
    return hex;
}

struct CloseFile {
    void operator()(std::FILE* file) const { std::fclose(file); }
};

using File = std::unique_ptr<std::FILE, CloseFile>;

}

bool is_sha256_hex(const std::string& text)
{
    auto digit = [](char c) { return (c >= '0' && c <= '9') || (c >= 'a' && c <= 'f'); };
    return text.size() == 64 && std::all_of(text.begin(), text.end(), digit);
}

std::string sha256_hex(const std::string& bytes)
{
    Digest context = start_digest();
    update_digest(context.get(), bytes.data(), bytes.size());
    return finish_digest(context.get());
}

std::string file_sha256(const fs::path& file)
{
    File stream(std::fopen(file.c_str(), "rb"));
    int failure = errno;
    if (!stream)
        throw InputError("cannot read " + file.string() + ": " + std::strerror(failure));

    Digest context = start_digest();
    char block[block_size];
    std::size_t count;
    while ((count = std::fread(block, 1, sizeof(block), stream.get())) > 0)
        update_digest(context.get(), block, count);
    failure = errno;
    if (std::ferror(stream.get()))
        throw InputError("cannot read " + file.string() + ": " + std::strerror(failure));
    return finish_digest(context.get());
}

KeyHash::KeyHash() : context_(start_digest().release()) {}

KeyHash::~KeyHash()
{
    EVP_MD_CTX_free(static_cast<EVP_MD_CTX*>(context_));
}

void KeyHash::add(const std::string& piece)
{
    if (finished_)
        throw std::logic_error("a piece was added to a key hash after its hex() was taken");
    const std::string length = std::to_string(piece.size()) + '\n';
    update_digest(context_, length.data(), length.size());
    update_digest(context_, piece.data(), piece.size());
}

std::string KeyHash::hex()
{
    if (finished_)
        throw std::logic_error("hex() was taken twice from one key hash");
    finished_ = true;
    return finish_digest(context_);
}

}
