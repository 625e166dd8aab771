// ----------------------------------------------------------------------------
// layout/geometry.rs    Rectangles, labels, instances and cells
// ----------------------------------------------------------------------------

use crate::layout::rules::{Layer, Metal, PAD_LENGTH, VN_A, WIRE};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn shifted(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn grown(&self, margin: i64) -> Rect {
        Rect { x0: self.x0 - margin, y0: self.y0 - margin, x1: self.x1 + margin, y1: self.y1 + margin }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect { x0: self.x0.min(other.x0), y0: self.y0.min(other.y0), x1: self.x1.max(other.x1), y1: self.y1.max(other.y1) }
    }

    pub fn centre(&self) -> (i64, i64) {
        ((self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    /// Reflected about the x axis, then moved by (dx, dy).
    pub fn mirrored(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, dy - self.y0, self.x1 + dx, dy - self.y1)
    }

    /// The gap between two rectangles along x and along y, zero where they overlap.
    pub fn gaps(&self, other: &Rect) -> (i64, i64) {
        ((other.x0 - self.x1).max(self.x0 - other.x1).max(0), (other.y0 - self.y1).max(self.y0 - other.y1).max(0))
    }
}

#[derive(Clone, Debug)]
pub struct Label {
    pub metal: Metal,
    pub text:  String,
    pub rect:  Rect,
}

/// A placed cell; a mirrored one is reflected about its x axis before it is moved.
#[derive(Clone, Debug)]
pub struct Instance {
    pub cell:     String,
    pub x:        i64,
    pub y:        i64,
    pub mirrored: bool,
}

#[derive(Clone, Debug, Default)]
pub struct Cell {
    pub name:      String,
    pub shapes:    Vec<(Layer, Rect)>,
    pub labels:    Vec<Label>,
    pub instances: Vec<Instance>,
    pub boundary:  Option<Rect>,
}

impl Cell {
    pub fn new(name: &str) -> Cell {
        Cell { name: name.to_string(), ..Cell::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push((layer, rect));
    }

    pub fn wire(&mut self, metal: Metal, rect: Rect) {
        self.add(metal.drawing(), rect);
    }

    /// A horizontal wire of routing width centred on y.
    pub fn horizontal(&mut self, metal: Metal, xa: i64, xb: i64, y: i64) {
        self.wire(metal, Rect::new(xa.min(xb) - WIRE / 2, y - WIRE / 2, xa.max(xb) + WIRE / 2, y + WIRE / 2));
    }

    /// A vertical wire of routing width centred on x.
    pub fn vertical(&mut self, metal: Metal, x: i64, ya: i64, yb: i64) {
        self.wire(metal, Rect::new(x - WIRE / 2, ya.min(yb) - WIRE / 2, x + WIRE / 2, ya.max(yb) + WIRE / 2));
    }

    /// A stack of single vias from one metal up to another, with landing pads of the given height between.
    pub fn via_stack(&mut self, x: i64, y: i64, from: Metal, to: Metal, pad_height: i64) {
        let metals: Vec<Metal> = Metal::ALL.iter().copied().filter(|metal| *metal >= from && *metal <= to).collect();
        for pair in metals.windows(2) {
            if let Some(via) = pair[0].via_up() {
                self.add(via, Rect::centred(x, y, VN_A, VN_A));
            }
        }
        for metal in metals.iter().skip(1).take(metals.len().saturating_sub(2)) {
            self.wire(*metal, Rect::centred(x, y, PAD_LENGTH, pad_height));
        }
    }

    pub fn label(&mut self, metal: Metal, text: &str, rect: Rect) {
        self.labels.push(Label { metal, text: text.to_string(), rect });
    }

    pub fn place(&mut self, cell: &str, x: i64, y: i64) {
        self.instances.push(Instance { cell: cell.to_string(), x, y, mirrored: false });
    }

    pub fn place_mirrored(&mut self, cell: &str, x: i64, y: i64) {
        self.instances.push(Instance { cell: cell.to_string(), x, y, mirrored: true });
    }

    /// Metals that carry a shape or a label of this cell.
    pub fn metals(&self) -> Vec<Metal> {
        Metal::ALL.iter().copied().filter(|metal| {
            self.shapes.iter().any(|(layer, _)| *layer == metal.drawing()) || self.labels.iter().any(|label| label.metal == *metal)
        }).collect()
    }

    /// Moves everything drawn and placed by (dx, dy).
    pub fn translate(&mut self, dx: i64, dy: i64) {
        for (_, rect) in self.shapes.iter_mut() {
            *rect = rect.shifted(dx, dy);
        }
        for label in self.labels.iter_mut() {
            label.rect = label.rect.shifted(dx, dy);
        }
        for instance in self.instances.iter_mut() {
            instance.x += dx;
            instance.y += dy;
        }
        self.boundary = self.boundary.map(|rect| rect.shifted(dx, dy));
    }
}
