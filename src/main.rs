fn main() {
    println!("irsmith: under construction");
}
