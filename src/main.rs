mod geom;
mod router;

fn main() {
    println!("shoreflop");
}
